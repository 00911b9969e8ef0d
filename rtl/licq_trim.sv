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
  // 2.5 ns period at ss_n40C_1v60. Every count starts from SEED. XNOR feedback makes zero a
  // valid seed, so no register of a count needs the slow set flop.
  localparam logic [6:0] SEED = 7'h00;

  function automatic logic [6:0] lfsr_step(input logic [6:0] state);
    return {state[5:0], ~(state[6] ^ state[5])};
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
  // Bit 0 is set once the wait is over and the other bits are one-hot, so every state is
  // tested on one register output and every state register resets to 0. A decoded binary
  // state missed the 2.5 ns period at ss_n40C_1v60, where the set flop is also slower.
  typedef enum logic [5:0] {
    WAIT     = 6'b000000,   // 8 edges after reset
    SKIP     = 6'b000011,   // one limit cycle after a code change
    START    = 6'b000101,   // edge that opens the count
    COUNT    = 6'b001001,   // 16 limit cycles
    DECIDE   = 6'b010001,   // keep or clear the trial bit
    FINISHED = 6'b100001
  } state_t;

  state_t     state;
  logic       waiting, skipping, starting, counting, deciding, finished;
  logic [4:0] decided;      // bits already decided, MSB first
  logic [4:0] trial;        // one-hot bit under test

  assign waiting = ~state[0];
  assign {finished, deciding, counting, starting, skipping} = state[5:1];

  // The trial bit is decoded from a register that resets to 0, because from a set flop it
  // left 0.03 ns of setup slack at ss_n40C_1v60.
  assign trial = ~decided & {1'b1, decided[4:1]};

  // STALL TIMER
  // The match is registered as the LFSR steps into STALL_STATE, and stalled is registered
  // after it with the state test folded in, so that it alone selects the error outcome.
  // stalled rises only where the search would not be finished at the next clock anyway.
  logic [6:0] stall_lfsr;
  logic       stall_match;
  logic       stalled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stall_lfsr  <= SEED;
      stall_match <= 1'b0;
      stalled     <= 1'b0;
    end else begin
      stall_lfsr  <= pq_toggle ? SEED : lfsr_step(stall_lfsr);
      stall_match <= ~pq_toggle & (lfsr_step(stall_lfsr) == STALL_STATE);
      stalled     <= stall_match & ~finished & ~(deciding & trial[0]) & ~stalled;
    end

  // SEARCH
  // The wait ends on the 8th rise and each count runs 16 rises on from there, so both end on
  // the rise that meets the state of 7 rises, and the Johnson counter is never cleared.
  logic [7:0] edges;        // Johnson counter of pq rises, 16 states
  logic       tally;        // the rise is counted
  logic       closing;      // the rise ends the wait or a count
  logic [6:0] cycles;
  logic       slow_hit;
  logic       slow;

  // Next state a bit at a time, in plain logic, so that synthesis builds no register enable
  // from the OR of every transition. Such an enable missed the period at ss_n40C_1v60.
  logic [5:0] next;

  always_comb begin
    next[0] = state[0] | closing | stalled;
    next[1] = ~stalled & (waiting & closing | deciding & ~trial[0] | skipping & ~pq_rise);
    next[2] = ~stalled & (skipping & pq_rise | starting & ~pq_rise);
    next[3] = ~stalled & (starting & pq_rise | counting & ~closing);
    next[4] = ~stalled & counting & closing;
    next[5] = finished | stalled | deciding & trial[0];
  end

  // tally and closing are judged one clock ahead, beside pq_rise. Two rises are never on
  // adjacent clocks, so the counter and the states they read are still those the rise meets.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= WAIT;
      edges    <= '0;
      tally    <= 1'b0;
      closing  <= 1'b0;
      cycles   <= SEED;
      slow_hit <= 1'b0;
      slow     <= 1'b0;
      decided  <= '0;
      code     <= MIDSCALE;
      done     <= 1'b0;
      error    <= 1'b0;
    end else begin
      state    <= state_t'(next);
      tally    <= pq_sync[1] & ~pq_last & (waiting | counting) & ~stalled;
      closing  <= pq_sync[1] & ~pq_last & ~edges[7] & edges[6];
      cycles   <= lfsr_step(cycles);
      slow_hit <= (cycles == SLOW_STATE);
      slow     <= slow | slow_hit;

      if (tally) edges <= {edges[6:0], ~edges[7]};

      if (starting && pq_rise) begin
        cycles   <= SEED;
        slow_hit <= 1'b0;
        slow     <= 1'b0;
      end

      if (deciding) begin
        // Too slow means too much delay, so the trial bit is cleared.
        code    <= (slow ? code & ~trial : code) | (trial >> 1);
        decided <= {1'b1, decided[4:1]};
        if (trial[0]) done <= 1'b1;
      end

      // The code returns to midscale on a stall, the value it is tied to outside the trim bench.
      if (stalled) begin
        code  <= MIDSCALE;
        done  <= 1'b1;
        error <= 1'b1;
      end
    end

endmodule

`default_nettype wire
