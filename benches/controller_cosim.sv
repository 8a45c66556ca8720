// -----------------------------------------------------------------------------
// controller_cosim.sv: controller behind port vectors for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim takes the first pin of a vector as its most significant bit, and
// the Icarus shim moves at most 32 bits a port, so the outputs are split.
// The drive lines leave inverted, as the bench's output inverters restore them.
module controller_cosim (
  input  logic [5:0]  in_bits,
  output logic [30:0] drive_n,
  output logic [17:0] code_bits
);

  logic               sample, ren, valid, ovr;
  logic [12:0]        sel_coarse;
  logic [15:0]        sel_fine;
  logic signed [15:0] code;

  controller dut (
    .clk        (in_bits[5]),
    .rst_n      (in_bits[4]),
    .mode       (in_bits[1:0]),
    .pkt        (in_bits[3]),
    .res        (in_bits[2]),
    .sample     (sample),
    .ren        (ren),
    .sel_coarse (sel_coarse),
    .sel_fine   (sel_fine),
    .code       (code),
    .valid      (valid),
    .ovr        (ovr)
  );

  assign drive_n    = ~{sample, ren, sel_coarse, sel_fine};
  assign code_bits  = {valid, ovr, code};

  // Progress of a long run
  // ngspice writes these lines to the run's log as they come, so a user can
  // follow a run of tens of minutes.
  logic sampled = 1'b0;
  always @(posedge in_bits[5]) begin
    sampled <= sample;
    if (sampled && !sample)
      $display("controller: conversion started at %0.1f us", $realtime / 1000.0);
    if (valid && ovr)
      $display("controller: code %0d with OVR at %0.1f us", code, $realtime / 1000.0);
    else if (valid)
      $display("controller: code %0d at %0.1f us", code, $realtime / 1000.0);
    if ((sampled && !sample) || valid)
      $fflush();
  end

endmodule
