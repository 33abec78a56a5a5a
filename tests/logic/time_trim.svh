// The anodic time trim as the design describes it, in real arithmetic, for
// the logic benches (included inside a module): from the integer code k, the
// fraction in 2^-fraction_bits steps and the amplitude, the code of the
// phase's later cycles and how many cycles before them run one code up.
// t = 16 + (k + f + half an LSB - 16) (amp + 4) / 35, no fraction at k = 31;
// u = floor(cycles t + 1/2); past code 31 nothing runs above it.

task automatic time_trim_reference(input int k, input int fraction,
                                   input int fraction_bits, input int amplitude,
                                   input int cycles, output int code, output int cycles_up);
  real centred, t;
  int  u;
  centred = (k == 31) ? 0.0 : (fraction + 0.5) / (1 << fraction_bits);
  t = 16.0 + (k + centred - 16.0) * (amplitude + 4) / 35.0;
  u = $rtoi($floor(cycles * t + 0.5 + 1.0e-9));  // halves up, whatever the rounding of t
  if (u >= 31 * cycles) begin
    code      = 31;
    cycles_up = 0;
  end else begin
    code      = u / cycles;
    cycles_up = u % cycles;
  end
endtask
