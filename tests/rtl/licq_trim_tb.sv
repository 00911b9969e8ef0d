// Self-checking testbench of licq_trim around a behavioural model of the quantizer loop.

`default_nettype none
`timescale 1ns / 1fs

module licq_trim_tb;

  localparam real CLOCK_NS   = 2.5;
  localparam real SEARCH_NS  = 1200.0;
  localparam real WINDOW_PCT = 4.0;

  // DUT
  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       pq  = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       error;

  licq_trim dut (.clk, .en, .pq, .code, .done, .error);

  // ph0 starts off the 5 ns grid so that pq edges fall between clock edges
  initial begin
    #0.3;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  // LOOP MODEL
  // Each half period follows the code at its start, like the delay line. pq stays low
  // while en is low and for the start-up time after en rises.
  real    corner     = 1.0;
  real    jitter_ns  = 0.0;
  real    startup_ns = 20.0;
  logic   freeze     = 1'b0;   // pq holds its level, a stalled loop
  integer seed       = 7;
  real    last_edge_ns;

  function automatic real period_ns(input logic [4:0] trim);
    return 10.0 * (0.65 + 0.7 * trim / 32.0) * corner;
  endfunction

  function automatic real frequency_error_pct(input logic [4:0] trim);
    real frequency_mhz;
    frequency_mhz = 1000.0 / period_ns(trim);
    return (frequency_mhz - 100.0) / 100.0 * 100.0;
  endfunction

  task automatic half_period();
    real half_ns;
    half_ns = period_ns(code) / 2.0;
    if (jitter_ns > 0.0) half_ns += jitter_ns * $dist_uniform(seed, -1000, 1000) / 1000.0;
    #(half_ns);
    while (freeze) @(negedge freeze);
  endtask

  initial forever begin
    pq = 1'b0;
    @(posedge en);
    fork
      begin
        #(startup_ns);
        forever begin
          pq = 1'b1;
          last_edge_ns = $realtime;
          half_period();
          pq = 1'b0;
          last_edge_ns = $realtime;
          half_period();
        end
      end
      @(negedge en);
    join_any
    disable fork;
  end

  // UNKNOWN OUTPUTS
  // Outputs are watched from the second clock edge after time zero, while en is low.
  int   failures        = 0;
  int   unknown_outputs = 0;
  logic watch           = 1'b0;

  // Icarus 13 gives $isunknown of this concatenation as 1 for known values, so the
  // reduction XOR is used instead.
  always @(negedge clk)
    if (watch && (^{code, done, error}) === 1'bx) unknown_outputs++;

  always @(code or done or error)
    if (watch && (^{code, done, error}) === 1'bx) unknown_outputs++;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, message);
  endtask

  task automatic check_idle(input string name);
    if (code !== 5'd16 || done !== 1'b0 || error !== 1'b0)
      fail($sformatf("%s: code %0d, done %b, error %b with en low", name, code, done, error));
  endtask

  // SEARCH RUN
  // en is raised at an odd fraction of a nanosecond to keep it asynchronous to ph0.
  real en_rise_ns;
  int  first_code;

  task automatic start_search(input real factor, input real jitter);
    en = 1'b0;
    corner    = factor;
    jitter_ns = jitter;
    freeze    = 1'b0;
    #(47.13);
    check_idle("idle");
    en = 1'b1;
    en_rise_ns = $realtime;
    first_code = -1;
    fork
      begin
        @(code);
        first_code = code;
      end
    join_none
  endtask

  task automatic check_result(input string name, input int expected_first, input int expected_final);
    real search_ns;
    real error_pct;

    fork
      wait (done === 1'b1);
      #(2.0 * SEARCH_NS);
    join_any
    disable fork;
    search_ns = $realtime - en_rise_ns;

    if (done !== 1'b1) begin
      fail($sformatf("%s: no done within %0.0f ns", name, 2.0 * SEARCH_NS));
      return;
    end
    error_pct = frequency_error_pct(code);
    $display("%-10s untrimmed %6.2f MHz, code %2d, trimmed %6.2f MHz (%+5.2f %%), done after %6.1f ns",
             name, 1000.0 / period_ns(5'd16), code, 1000.0 / period_ns(code), error_pct, search_ns);

    if (error !== 1'b0)
      fail($sformatf("%s: error set", name));
    if (search_ns > SEARCH_NS)
      fail($sformatf("%s: done after %0.1f ns", name, search_ns));
    if (error_pct > WINDOW_PCT || error_pct < -WINDOW_PCT)
      fail($sformatf("%s: trimmed frequency off by %0.2f %%", name, error_pct));
    if (first_code != 8 && first_code != 24)
      fail($sformatf("%s: first code after 16 was %0d", name, first_code));
    if (expected_first >= 0 && first_code != expected_first)
      fail($sformatf("%s: first decision gave %0d, expected %0d", name, first_code, expected_first));
    if (expected_final >= 0 && code != expected_final)
      fail($sformatf("%s: final code %0d, expected %0d", name, code, expected_final));

    // code and flags hold after done
    fork
      begin
        @(code or done or error);
        fail($sformatf("%s: outputs moved after done", name));
      end
      #(300.0);
    join_any
    disable fork;
  endtask

  task automatic search(input string name, input real factor, input real jitter,
                        input int expected_first = -1, input int expected_final = -1);
    start_search(factor, jitter);
    check_result(name, expected_first, expected_final);
  endtask

  // The figures are printed here too if a wait never ends.
  initial begin
    #(40000.0);
    fail("testbench timed out");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // TESTS
  initial begin
    // reset
    repeat (2) @(posedge clk);
    #0.1;
    watch = 1'b1;
    check_idle("reset");
    #(100.0);
    check_idle("reset");

    // corners, named by the frequency at code 16
    search("slow",     1.282,  0.02);   // 78 MHz, ss_cold
    search("typical",  1.0458, 0.02);   // 95.6 MHz, lands near code 14
    search("fast",     0.87,   0.02);   // 115 MHz
    search("slowest",  1.389,  0.02);   // 72 MHz, the lowest allowed
    search("fastest",  0.76,   0.02);   // 132 MHz, needs code 30 or 31

    // Boundary periods at code 16 give counts of exactly 64 (bit kept) and 65 (bit cleared).
    search("count_64", 1.0,      0.0, 24, 16);
    search("count_65", 65.0 / 64.0, 0.0, 8, 15);

    // en low for 80 ns during the count of the second step restarts the search
    start_search(1.0458, 0.02);
    wait (dut.state == dut.COUNT && dut.trial == 5'b01000);
    #(40.0);
    en = 1'b0;
    #(0.01);
    check_idle("en_pulse");
    #(80.0);
    check_idle("en_pulse");
    en = 1'b1;
    en_rise_ns = $realtime;
    first_code = -1;
    fork
      begin
        @(code);
        first_code = code;
      end
    join_none
    check_result("en_pulse", -1, -1);

    // pq stalls high during a count: error within 64 clocks and the pipeline
    start_search(1.0458, 0.02);
    wait (dut.state == dut.COUNT && dut.trial == 5'b00100);
    #(30.0);
    wait (pq === 1'b1);
    freeze = 1'b1;
    fork
      wait (error === 1'b1);
      #(1000.0);
    join_any
    disable fork;
    check_stall("stall_high", last_edge_ns);

    // the loop never starts: error from reset release
    en = 1'b0;
    freeze = 1'b0;
    #(47.13);
    startup_ns = 1.0e6;
    en = 1'b1;
    en_rise_ns = $realtime;
    fork
      wait (error === 1'b1);
      #(1000.0);
    join_any
    disable fork;
    check_stall("no_start", en_rise_ns);
    startup_ns = 20.0;

    // a new rise of en clears the error
    search("recover", 1.0458, 0.02);

    en = 1'b0;
    #(20.0);
    check_idle("end");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  task automatic check_stall(input string name, input real still_from_ns);
    real clocks;
    clocks = ($realtime - still_from_ns) / CLOCK_NS;
    $display("%-10s error after %5.1f clocks of still pq, code %2d, done %b", name, clocks, code, done);
    if (error !== 1'b1)
      fail($sformatf("%s: no error", name));
    else if (clocks < 64.0 || clocks > 70.0)
      fail($sformatf("%s: error after %0.1f clocks", name, clocks));
    if (done !== 1'b1 || code !== 5'd16)
      fail($sformatf("%s: done %b, code %0d after the stall", name, done, code));
  endtask

endmodule

`default_nettype wire
