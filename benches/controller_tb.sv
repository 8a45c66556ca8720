// -----------------------------------------------------------------------------
// controller_tb.sv: self-checking controller bench with a modulator model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_tb;

  localparam int    CLOCKS      = 250;
  localparam int    TAPS        = 208;
  localparam real   PERIOD      = 200.0;
  localparam real   PACKET      = 1.0;
  localparam real   CONVERSIONS = 12;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               pkt = 1'b0;
  logic               res = 1'b0;
  logic               sample, ren, valid, ovr;
  logic [12:0]        sel_coarse;
  logic [15:0]        sel_fine;
  logic signed [15:0] code;

  controller dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Modulator model
  // Charge in packets: INT integrates the input and takes a packet after each
  // decision below the threshold; the hold shares INT in the last clock.
  real input_rate;
  real int_charge;
  real hold_charge;
  real tap_offset;
  int  failures = 0;
  int  unknowns = 0;
  int  checks = 0;

  int  count_model;
  int  counts[$];
  int  residues[$];
  logic decision;

  function automatic int residue_of(real charge);
    int taps_below = 0;
    for (int tap = 0; tap < TAPS; tap++)
      if (charge > (tap - tap_offset) / 64.0) taps_below++;
    return taps_below;
  endfunction

  always @(posedge clk) begin
    decision <= int_charge < 0.0;
  end

  always @(negedge clk) begin
    pkt <= decision;
  end

  always @(posedge clk) begin
    int_charge = int_charge - input_rate + (pkt ? PACKET : 0.0);
  end

  // Residue comparator: HOLD against the selected tap at the falling edge
  function automatic int selected_tap();
    int coarse = -1, fine = -1;
    for (int i = 0; i < 13; i++) if (sel_coarse[i]) coarse = i;
    for (int i = 0; i < 16; i++) if (sel_fine[i]) fine = i;
    return 16 * coarse + fine;
  endfunction

  always @(negedge clk) begin
    if (ren) res <= hold_charge > (selected_tap() - tap_offset) / 64.0;
  end

  // Bookkeeping of the model: counts closed at each hold opening
  always @(posedge clk) begin
    if (!rst_n) begin
      count_model = 0;
    end else begin
      count_model += pkt;
      if (sample) begin
        hold_charge = int_charge;
        counts.push_back(count_model);
        residues.push_back(residue_of(hold_charge));
        count_model = 0;
      end
    end
  end

  // Each output on its own: Icarus misreads $isunknown of a concatenation
  // that holds a signed part.
  function automatic bit any_unknown();
    return $isunknown(sample) || $isunknown(ren) || $isunknown(sel_coarse) || $isunknown(sel_fine)
        || $isunknown(code) || $isunknown(valid) || $isunknown(ovr);
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // Output checks
  int valid_seen = 0;
  int expected_index = 0;
  always @(posedge clk) begin
    #1;
    checks++;
    if (any_unknown()) begin
      unknowns++;
      fail("an output is unknown");
    end
    if ($countones(sel_coarse) != 1 || $countones(sel_fine) != 1)
      fail($sformatf("selects not one-hot: %b %b", sel_coarse, sel_fine));
    if (!ren && (sel_coarse != 13'd1 || sel_fine != 16'd1))
      fail("selects do not rest on tap 0 between reads");
    if (valid) begin
      int start_residue, end_residue, expected;
      expected_index++;
      start_residue = residues[expected_index - 1];
      end_residue   = residues[expected_index];
      expected = 64 * counts[expected_index] + start_residue - end_residue;
      valid_seen++;
      if (code !== 16'(expected))
        fail($sformatf("code %0d, model %0d (count %0d, residues %0d %0d)", code, expected,
                       counts[expected_index], start_residue, end_residue));
      if (ovr !== (counts[expected_index] == CLOCKS || start_residue == 0 || start_residue == TAPS || end_residue == 0 || end_residue == TAPS))
        fail($sformatf("ovr %b for count %0d, residues %0d %0d", ovr, counts[expected_index], start_residue, end_residue));
    end
  end

  // Scenarios
  task automatic run(real rate, real offset, int conversions);
    input_rate = rate;
    tap_offset = offset;
    repeat (conversions * CLOCKS) @(posedge clk);
  endtask

  task automatic restart();
    rst_n = 1'b0;
    #(PERIOD * 3.3);
    if (!sample) fail("SAMPLE is low during reset");
    if (any_unknown()) begin
      unknowns++;
      fail("an output is unknown during reset");
    end
    counts.delete();
    residues.delete();
    expected_index = 0;
    @(negedge clk) rst_n = 1'b1;
  endtask

  initial begin
    int_charge  = 0.3;
    hold_charge = 0.0;
    restart();
    run(0.46, 90.0, 4);
    if (valid_seen != 3) fail($sformatf("%0d valid codes in 4 conversions from reset, not 3", valid_seen));
    run(0.0, 90.0, 3);
    run(0.97, 90.0, 3);
    run(1.05, 90.0, 3);
    run(0.25, 10.0, 3);
    #(PERIOD * 37.4);
    restart();
    run(0.73, 60.0, 3);
    $display("checks = %0d", checks);
    $display("valid_codes = %0d", valid_seen);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
