// Checks and their tally, for the logic benches (included inside a module).
// A failed check prints one FAIL line and the run goes on; print_tally
// writes the two figures at the end.

int checks = 0;
int failures = 0;

function automatic void tally(bit ok, string what);
  checks += 1;
  if (ok) return;
  failures += 1;
  $display("FAIL %s", what);
endfunction

function automatic void print_tally();
  $display("failures = %0d", failures);
  $display("checks = %0d", checks);
endfunction
