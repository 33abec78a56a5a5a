`timescale 1ns/1ps
// Anodic trim arithmetic, one for every channel

// From the kept code, the fraction and the amplitude of the channel that
// drives, the trim of its anodic phase: the code alone, scaled by the
// amplitude (fine clear), and the code and the count of cycles one code up
// that carry the fraction in time (fine set). One channel drives at a time,
// so one unit serves them all; it is the largest block of the logic.
module anodic_trim #(
  parameter int ANODIC_CYCLES = 20,
  parameter int FRACTION_BITS = 3
) (
  input  logic [4:0]               trim,
  input  logic [FRACTION_BITS-1:0] frac,
  input  logic [4:0]               amplitude,
  output logic [4:0]               code_only,   // fine clear, the whole phase
  output logic [4:0]               code_fine,   // fine set, the phase's later cycles
  output logic [4:0]               up_cycles    // fine set, cycles at code_fine + 1 first
);

  // anodic trim scaling, TRM = 16 + round((trim - 16) (amp + 4) / 35)
  localparam int AMP_OFFSET  = 4;
  localparam int FULL_WEIGHT = 31 + AMP_OFFSET;

  // code only (fine clear)
  logic [4:0] distance;    // |trim - 16|, 0..16
  logic [5:0] weight;      // amp + 4, 5..35
  logic [9:0] product;     // up to 560
  logic [4:0] steps;       // rounded quotient, 0..16; 35 is odd, so no ties
  assign distance  = trim[4] ? {1'b0, trim[3:0]} : 5'd16 - trim;
  assign weight    = {1'b0, amplitude} + 6'(AMP_OFFSET);
  assign product   = distance * weight;
  assign steps     = 5'((product + 10'(FULL_WEIGHT / 2)) / 10'(FULL_WEIGHT));
  assign code_only = trim[4] ? 5'd16 + steps : 5'd16 - steps;

  // anodic trim in time (fine set): the search's k and fraction f, centred by
  // half its LSB as f + 2^-(F+1), scaled like the code,
  //   t = 16 + (k + f + 2^-(F+1) - 16) (amp + 4) / 35,
  // and in ANODIC_CYCLES-ths of a step u = round(ANODIC_CYCLES t) (halves up),
  // the phase runs u mod ANODIC_CYCLES cycles at code floor(u / ANODIC_CYCLES)
  // + 1, then the rest at that code. k = 31 has no code above it to
  // interpolate to, so it takes no fraction, and code 31 takes no cycles
  // above it.
  localparam int HALF_LSBS   = 1 << (FRACTION_BITS + 1);       // 2^-(F+1) steps a step
  localparam int DENOMINATOR = HALF_LSBS * FULL_WEIGHT;         // (t - 16) x DENOMINATOR is an integer
  localparam int CENTRE      = 16 * DENOMINATOR;                // 16 steps, in the same units
  localparam int CYCLE       = DENOMINATOR / ANODIC_CYCLES;      // one anodic cycle at the next code
  localparam int OFFSET_WIDTH  = $clog2(16 * HALF_LSBS) + 2;    // signed (k + f - 16) in half LSBs
  localparam int PRODUCT_WIDTH = $clog2(2 * CENTRE) + 1;        // that x (amp + 4), and with CENTRE added
  localparam int SCALED_WIDTH  = $clog2(32 * DENOMINATOR);

  // a cycle must be a whole, even number of units, so u rounds exactly
  if (DENOMINATOR % (2 * ANODIC_CYCLES) != 0) begin : uneven_cycle
    $error("anodic_trim: ANODIC_CYCLES = %0d does not divide %0d in halves", ANODIC_CYCLES,
           DENOMINATOR);
  end

  logic [4:0]                        code_below;   // k
  logic                              interpolate;
  logic signed [OFFSET_WIDTH-1:0]    offset;       // (k + f + 2^-(F+1) - 16) 2^(F+1)
  logic signed [PRODUCT_WIDTH-1:0]   product_fine; // (t - 16) DENOMINATOR
  logic        [PRODUCT_WIDTH-1:0]   centred;      // t DENOMINATOR, never negative
  logic        [SCALED_WIDTH-1:0]    scaled;       // t DENOMINATOR + CYCLE / 2: rounds u
  logic        [SCALED_WIDTH-1:0]    rest;
  logic        [4:0]                 code_whole;   // floor(u / ANODIC_CYCLES)
  logic        [4:0]                 cycles_up;    // u mod ANODIC_CYCLES
    assign code_below   = trim - 5'(frac[FRACTION_BITS-1]);
  assign interpolate  = (code_below != 5'd31);
  assign offset       = $signed(OFFSET_WIDTH'(code_below) * OFFSET_WIDTH'(HALF_LSBS))
                      - $signed(OFFSET_WIDTH'(16 * HALF_LSBS))
                      + $signed(interpolate ? OFFSET_WIDTH'({frac, 1'b1}) : OFFSET_WIDTH'(0));
  assign product_fine = offset * $signed({1'b0, weight});
  assign centred      = PRODUCT_WIDTH'(CENTRE) + PRODUCT_WIDTH'(product_fine);
  assign scaled       = SCALED_WIDTH'(centred) + SCALED_WIDTH'(CYCLE / 2);

  // u = floor(scaled / CYCLE) split into code and cycles by restoring
  // division: t is below 32, so both quotients fit in 5 bits, and five
  // compare-and-subtract stages each stand in for a full-width divider
  always_comb begin
    rest = scaled;
    for (int position = 4; position >= 0; position--) begin
      code_whole[position] = (rest >= (SCALED_WIDTH'(DENOMINATOR) << position));
      if (code_whole[position]) rest = rest - (SCALED_WIDTH'(DENOMINATOR) << position);
    end
    for (int position = 4; position >= 0; position--) begin
      cycles_up[position] = (rest >= (SCALED_WIDTH'(CYCLE) << position));
      if (cycles_up[position]) rest = rest - (SCALED_WIDTH'(CYCLE) << position);
    end
    if (code_whole == 5'd31) begin
      code_fine = 5'd31;
      up_cycles = '0;
    end else begin
      code_fine = code_whole;
      up_cycles = cycles_up;
    end
  end

endmodule
