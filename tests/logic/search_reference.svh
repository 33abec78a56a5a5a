// What the search keeps and the anodic code trim, as the design describes
// them, for the logic benches (included inside a module that holds
// fraction_bits): k the largest code with the source not above the sink, 0
// and 31 at the ends; the fraction in 2^-F steps above k, none at the ends;
// the kept code k + 1 from half a step up.

function automatic int integer_code(real balance);
  if (balance < 0.0) return 0;
  if (balance > 31.0) return 31;
  return $rtoi($floor(balance));
endfunction

function automatic int kept_fraction(real balance);
  int k = integer_code(balance);
  if (balance < 0.0 || k == 31) return 0;
  return $rtoi($floor((balance - k) * (1 << fraction_bits)));
endfunction

function automatic int kept_code(real balance);
  int k = integer_code(balance);
  if (k == 31) return 31;
  return k + (kept_fraction(balance) >= (1 << (fraction_bits - 1)));
endfunction

// anodic trim with fine clear: TRM = 16 + round((trim - 16) (amp + 4) / 35),
// to the nearest integer (35 is odd, so no value falls on a half)
function automatic int scaled_trm(int code, int amplitude);
  real x = (code - 16) * (amplitude + 4) / 35.0;
  return 16 + $rtoi(x + (x < 0.0 ? -0.5 : 0.5));
endfunction
