// Binary search of the delay-line trim code against 16 limit cycles of pq, clocked by ph0.

`default_nettype none
`timescale 1ns / 100ps

module licq_trim (
  input  logic       clk,    // ph0, 400 MHz
  input  logic       en,     // asynchronous
  input  logic       pq,     // asynchronous
  output logic [4:0] code,
  output logic       done,
  output logic       error
);

  // A 7-bit LFSR counts clock cycles, because a binary counter's carry does not fit the
  // 2.5 ns period at ss_n40C_1v60. Every count starts from SEED.
  localparam logic [6:0] SEED = 7'h01;

  function automatic logic [6:0] lfsr_step(input logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  function automatic logic [6:0] lfsr_after(input int steps);
    logic [6:0] state;
    state = SEED;
    for (int i = 0; i < steps; i++) state = lfsr_step(state);
    return state;
  endfunction

  // The registered compare sees the count two clocks late, so matching the state after
  // 63 steps sets slow exactly when 16 periods take more than 64 clocks.
  localparam logic [6:0] SLOW_STATE = lfsr_after(63);

  // Matching 61 steps raises error about 64 clocks after the last pq edge seen past the
  // synchroniser, because the toggle, the compare and the state are each registered.
  localparam logic [6:0] STALL_STATE = lfsr_after(61);

  localparam logic [4:0] MIDSCALE = 5'b10000;

  // RESET SYNCHRONISER
  // en low clears the search at once and its rise is released on ph0, so every rise of en
  // restarts the search.
  logic [1:0] en_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= '0;
    else     en_sync <= {en_sync[0], 1'b1};

  assign rst_n = en_sync[1];

  // PQ SYNCHRONISER AND EDGES
  logic [1:0] pq_sync;
  logic       pq_last;
  logic       pq_rise;
  logic       pq_toggle;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pq_sync   <= '0;
      pq_last   <= 1'b0;
      pq_rise   <= 1'b0;
      pq_toggle <= 1'b0;
    end else begin
      pq_sync   <= {pq_sync[0], pq};
      pq_last   <= pq_sync[1];
      pq_rise   <= pq_sync[1] & ~pq_last;
      pq_toggle <= pq_sync[1] ^ pq_last;
    end

  // SEARCH STATE
  // One-hot, so that every state is tested on a register output. A decoded binary state
  // driving the code and trial muxes missed the 2.5 ns period at ss_n40C_1v60.
  typedef enum logic [5:0] {
    WAIT     = 6'b000001,   // 8 edges after reset
    SKIP     = 6'b000010,   // one limit cycle after a code change
    START    = 6'b000100,   // edge that opens the count
    COUNT    = 6'b001000,   // 16 limit cycles
    DECIDE   = 6'b010000,   // keep or clear the trial bit
    FINISHED = 6'b100000
  } state_t;

  state_t     state;
  logic       waiting, skipping, starting, counting, deciding, finished;
  logic [4:0] trial;        // one-hot bit under test

  assign {finished, deciding, counting, starting, skipping, waiting} = state;

  // STALL TIMER
  // stalled is registered with the state test folded in, so that it alone selects the error
  // outcome. It rises only where the search would not be finished at the next clock anyway.
  logic [6:0] stall_lfsr;
  logic       stalled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stall_lfsr <= SEED;
      stalled    <= 1'b0;
    end else begin
      stall_lfsr <= pq_toggle ? SEED : lfsr_step(stall_lfsr);
      stalled    <= (stall_lfsr == STALL_STATE) & ~finished & ~(deciding & trial[0]) & ~stalled;
    end

  // SEARCH
  logic [7:0] edges;        // Johnson counter of pq rises, 16 states
  logic [6:0] cycles;
  logic       slow_hit;
  logic       slow;

  logic wait_over;
  logic count_over;

  // Johnson states decode from two adjacent bits: 7 rises and 15 rises.
  assign wait_over  = pq_rise & ~edges[7] &  edges[6];
  assign count_over = pq_rise &  edges[7] & ~edges[6];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= WAIT;
      edges    <= '0;
      cycles   <= SEED;
      slow_hit <= 1'b0;
      slow     <= 1'b0;
      trial    <= MIDSCALE;
      code     <= MIDSCALE;
      done     <= 1'b0;
      error    <= 1'b0;
    end else begin
      cycles   <= lfsr_step(cycles);
      slow_hit <= (cycles == SLOW_STATE);
      slow     <= slow | slow_hit;

      if (waiting) begin
        if (pq_rise) edges <= {edges[6:0], ~edges[7]};
        if (wait_over) begin
          edges <= '0;
          state <= SKIP;
        end
      end

      if (skipping && pq_rise) state <= START;

      if (starting && pq_rise) begin
        cycles   <= SEED;
        slow_hit <= 1'b0;
        slow     <= 1'b0;
        state    <= COUNT;
      end

      if (counting) begin
        if (pq_rise) edges <= {edges[6:0], ~edges[7]};
        if (count_over) state <= DECIDE;
      end

      if (deciding) begin
        // Too slow means too much delay, so the trial bit is cleared.
        code  <= (slow ? code & ~trial : code) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          done  <= 1'b1;
          state <= FINISHED;
        end else begin
          state <= SKIP;
        end
      end

      // The code returns to midscale on a stall, the value it is tied to outside the trim bench.
      if (stalled) begin
        code  <= MIDSCALE;
        done  <= 1'b1;
        error <= 1'b1;
        state <= FINISHED;
      end
    end

endmodule

`default_nettype wire
