`timescale 1ns/1ps
// Request stage and arbiter

// Every stim and the recal request are synchronised here once, and one
// decision is made on all of them each cycle (DR26). A stim starts its
// channel's pulse when no other channel drives, else it is held, one per
// channel, amp and fine latched at its edge; held stims start in turn,
// round robin from the channel served last, as each span ends (DR18). A
// stim that finds its channel holding one or in its own pulse sets that
// channel's dropped bit; one that comes while a search runs or a recal
// waits sets its refused bit. A recal is taken after the start-up search
// and starts the search once no pulse runs or is held. A stim at amplitude 0
// is no request.
module arbiter #(
  parameter int CHANNELS = 1
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic [CHANNELS-1:0]       stim,
  input  logic [CHANNELS-1:0][4:0]  amp,
  input  logic                      fine,
  input  logic                      recal,
  input  logic [CHANNELS-1:0]       running,      // a pulse, its shorting phase included
  input  logic [CHANNELS-1:0]       driving,      // a pulse before its shorting phase
  input  logic                      searching,
  input  logic                      calibrated,
  output logic [CHANNELS-1:0]       start,
  output logic [4:0]                start_amp,
  output logic                      start_fine,
  output logic                      recal_start,
  output logic                      recal_waiting,
  output logic [CHANNELS-1:0]       dropped,
  output logic [CHANNELS-1:0]       refused
);

  localparam int INDEX_WIDTH = CHANNELS > 1 ? $clog2(CHANNELS) : 1;

  logic [CHANNELS-1:0]      stim_sync, stim_seen, stim_last;
  logic                     recal_sync, recal_seen, recal_last;
  logic [CHANNELS-1:0]      held;
  logic [CHANNELS-1:0][4:0] held_amp;
  logic [CHANNELS-1:0]      held_fine;
  logic [INDEX_WIDTH-1:0]   served;                 // channel served last

  // this cycle's requests
  logic [CHANNELS-1:0] stim_edge, request, drop, refuse, ready;
  logic                recal_edge, recal_take, refusing;
  logic [INDEX_WIDTH-1:0] chosen;

  assign recal_edge = recal_seen && !recal_last;
  assign refusing   = searching || recal_waiting;
  assign recal_take = recal_edge && calibrated && !refusing;

  for (genvar c = 0; c < CHANNELS; c++) begin : sort
    assign stim_edge[c] = stim_seen[c] && !stim_last[c] && (amp[c] != 5'd0);
    assign refuse[c]    = stim_edge[c] && refusing;
    assign drop[c]      = stim_edge[c] && !refusing && (held[c] || driving[c]);
    assign request[c]   = stim_edge[c] && !refusing && !held[c] && !driving[c];
    assign ready[c]     = (held[c] || request[c]) && !running[c];
  end

  // grant: one span at a time, round robin from the channel served last
  function automatic int after(int channel, int step);
    return (channel + step) % CHANNELS;
  endfunction

  always_comb begin
    start  = '0;
    chosen = served;
    for (int step = CHANNELS; step >= 1; step--)
      if (ready[after(int'(served), step)]) chosen = INDEX_WIDTH'(after(int'(served), step));
    if (!searching && driving == '0 && ready != '0) start[chosen] = 1'b1;
  end

  assign start_amp  = held[chosen] ? held_amp[chosen] : amp[chosen];
  assign start_fine = held[chosen] ? held_fine[chosen] : fine;

  // a recal starts once nothing runs and nothing is held
  assign recal_start = recal_waiting && !searching && running == '0 && held == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stim_sync     <= '1;
      stim_seen     <= '1;
      stim_last     <= '1;
      recal_sync    <= 1'b1;
      recal_seen    <= 1'b1;
      recal_last    <= 1'b1;
      held          <= '0;
      held_amp      <= '0;
      held_fine     <= '0;
      served        <= INDEX_WIDTH'(CHANNELS - 1);
      recal_waiting <= 1'b0;
      dropped       <= '0;
      refused       <= '0;
    end else begin
      stim_sync  <= stim;
      stim_seen  <= stim_sync;
      stim_last  <= stim_seen;
      recal_sync <= recal;
      recal_seen <= recal_sync;
      recal_last <= recal_seen;
      for (int c = 0; c < CHANNELS; c++) begin
        if (request[c] && !start[c]) begin
          held_amp[c]  <= amp[c];
          held_fine[c] <= fine;
        end
      end
      held          <= (held | request) & ~start;
      if (start != '0) served <= chosen;
      recal_waiting <= (recal_waiting || recal_take) && !recal_start;
      dropped       <= dropped | drop;
      refused       <= (recal_take ? '0 : refused) | refuse;
    end
  end

endmodule
