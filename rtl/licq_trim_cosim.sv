// Wrapper of licq_trim for ngspice d_cosim, with one input and one output vector.

`default_nettype none
`timescale 1ns / 100ps

// The Icarus shim of d_cosim reports an error when ngspice backs up by more than one tick
// after a rejected analog step. Backups stay under 100 ps, so that is the precision here and
// in licq_trim, which needs no finer time.

// d_cosim maps the first node of each bracket to the vector's MSB, and Verilator's vlnggen
// keeps a single input and a single output in place where it reorders separate ports.
module licq_trim_cosim (
  input  wire [2:0] from_spice,   // clk, en, pq
  output wire [6:0] to_spice      // code[4:0], done, error
);

  licq_trim trim (
    .clk   (from_spice[2]),
    .en    (from_spice[1]),
    .pq    (from_spice[0]),
    .code  (to_spice[6:2]),
    .done  (to_spice[1]),
    .error (to_spice[0])
  );

endmodule

`default_nettype wire
