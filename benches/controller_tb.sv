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
  // decision below the threshold; the hold shares INT while SAMPLE is high.
  real input_rate;
  real int_charge;
  real hold_charge;
  real tap_offset;
  int  failures = 0;
  int  unknowns = 0;
  int  checks = 0;

  int  count_model;
  int  closing_count;
  int  counts[$];
  int  residues[$];
  bit  late_reads[0:63];
  int  late_count;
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
  // With late_res set, the decision at the crossing tap resolves only at the
  // next rising edge, the very edge that takes RES, as the latch does when
  // HOLD lies close to a tap.
  bit   late_res = 1'b0;
  bit   res_pending = 1'b0;
  logic res_late;

  function automatic int selected_tap();
    int coarse = -1, fine = -1;
    for (int i = 0; i < 13; i++) if (sel_coarse[i]) coarse = i;
    for (int i = 0; i < 16; i++) if (sel_fine[i]) fine = i;
    return 16 * coarse + fine;
  endfunction

  always @(negedge clk) begin
    if (ren) begin
      logic above;
      above = hold_charge > (selected_tap() - tap_offset) / 64.0;
      if (late_res && res === 1'b1 && !above) begin
        res_late    = above;
        res_pending = 1'b1;
        if (!late_reads[residues.size() - 1]) late_count++;
        late_reads[residues.size() - 1] = 1'b1;
      end else begin
        res <= above;
      end
    end
  end

  // Alternate reads resolve after the controller's flop has run, so that
  // the bench sees the late tap taken both ways.
  always @(posedge clk) begin
    if (res_pending) begin
      if (residues.size() % 2) #0;
      res         = res_late;
      res_pending = 1'b0;
    end
  end

  // Bookkeeping of the model
  // A conversion closes at the edge where SAMPLE falls and the hold opens;
  // the edges before it with SAMPLE high only track INT.
  always @(posedge clk) begin
    if (!rst_n) begin
      count_model = 0;
    end else begin
      count_model += pkt;
      if (sample) begin
        hold_charge   = int_charge;
        closing_count = count_model;
        count_model   = 0;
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
  // A late tap can be taken either way, so the bench infers the end residue
  // that the controller took and checks it against the model, and the next
  // code must start from that same residue.
  int   valid_seen = 0;
  int   expected_index = 0;
  int   taken[$];
  int   edge_index = 0;
  int   ren_fell = -10;
  int   evaluations = 0;
  int   reads_done = 0;
  logic sample_before = 1'b1;
  logic ren_before = 1'b0;

  always @(posedge clk) begin
    #1;
    checks++;
    edge_index++;
    if (any_unknown()) begin
      unknowns++;
      fail("an output is unknown");
    end
    if ($countones(sel_coarse) != 1 || $countones(sel_fine) != 1)
      fail($sformatf("selects not one-hot: %b %b", sel_coarse, sel_fine));
    if (!ren && (sel_coarse != 13'd1 || sel_fine != 16'd1))
      fail("selects do not rest on tap 0 between reads");

    if (rst_n && sample_before && !sample) begin
      counts.push_back(closing_count);
      residues.push_back(residue_of(hold_charge));
      if (taken.size() == 0) taken.push_back(residues[0]);
      if (!ren) fail("the read does not start at the edge that opens the hold");
    end
    if (rst_n && ren && !ren_before && !(sample_before && !sample))
      fail("the read starts while the hold still tracks INT");
    if (ren_before && !ren && rst_n) ren_fell = edge_index;

    if (valid) begin
      int start_residue, end_residue, model_end, expected;
      expected_index++;
      valid_seen++;
      if (edge_index != ren_fell + 1)
        fail($sformatf("VALID %0d clocks after the last evaluation, not 1", edge_index - ren_fell));
      start_residue = taken[expected_index - 1];
      model_end     = residues[expected_index];
      end_residue   = 64 * counts[expected_index] + start_residue - int'(code);
      expected      = 64 * counts[expected_index] + start_residue - model_end;
      if (end_residue != model_end && !(late_reads[expected_index] && end_residue == model_end + 1)) begin
        fail($sformatf("code %0d, model %0d (count %0d, residues %0d %0d)", code, expected,
                       counts[expected_index], start_residue, model_end));
        end_residue = model_end;
      end
      taken.push_back(end_residue);
      if (ovr !== (counts[expected_index] == CLOCKS || start_residue == 0 || start_residue == TAPS || end_residue == 0 || end_residue == TAPS))
        fail($sformatf("ovr %b for count %0d, residues %0d %0d", ovr, counts[expected_index], start_residue, end_residue));
    end

    sample_before = sample;
    ren_before    = ren;
  end

  // Evaluations of each read
  // Every read evaluates the same taps in the same order, so that the
  // comparator's kick on HOLD is the same in every conversion.
  always @(negedge clk) begin
    if (!rst_n) begin
      evaluations = 0;
    end else if (ren) begin
      if (selected_tap() != evaluations)
        fail($sformatf("evaluation %0d on tap %0d", evaluations, selected_tap()));
      evaluations++;
    end else if (evaluations != 0) begin
      if (evaluations != TAPS)
        fail($sformatf("a read of %0d evaluations, not %0d", evaluations, TAPS));
      reads_done++;
      evaluations = 0;
    end
  end

  // Scenarios
  task automatic run(real rate, real offset, int conversions);
    input_rate = rate;
    tap_offset = offset;
    repeat (conversions * CLOCKS) @(posedge clk);
  endtask

  // A release at the rising edge races every register that sees RST_N.
  task automatic restart(bit at_edge);
    rst_n = 1'b0;
    #(PERIOD * 3.3);
    if (!sample) fail("SAMPLE is low during reset");
    if (any_unknown()) begin
      unknowns++;
      fail("an output is unknown during reset");
    end
    counts.delete();
    residues.delete();
    taken.delete();
    foreach (late_reads[i]) late_reads[i] = 1'b0;
    late_count     = 0;
    expected_index = 0;
    valid_seen     = 0;
    if (at_edge) @(posedge clk) rst_n = 1'b1;
    else         @(negedge clk) rst_n = 1'b1;
  endtask

  int valid_total = 0;
  int late_total = 0;

  task automatic tally_valid(int expected_codes, string what);
    if (valid_seen != expected_codes)
      fail($sformatf("%0d valid codes %s, not %0d", valid_seen, what, expected_codes));
    valid_total += valid_seen;
    late_total  += late_count;
  endtask

  initial begin
    int_charge  = 0.3;
    hold_charge = 0.0;
    restart(1'b0);
    run(0.46, 90.0, 4);
    if (valid_seen != 3) fail($sformatf("%0d valid codes in 4 conversions from reset, not 3", valid_seen));
    run(0.0, 90.0, 3);
    run(0.97, 90.0, 3);
    run(1.05, 90.0, 3);
    run(0.25, 10.0, 3);
    #(PERIOD * 37.4);
    tally_valid(15, "before the reset in a read");
    restart(1'b0);
    run(0.73, 60.0, 3);
    tally_valid(2, "in 3 conversions from reset");

    // Late RES at the crossing tap of every read but the first
    restart(1'b0);
    run(0.46, 90.0, 1);
    late_res = 1'b1;
    run(0.46, 90.0, 1);
    run(0.31, 60.0, 3);
    late_res = 1'b0;
    run(0.31, 60.0, 1);
    tally_valid(5, "with late RES");
    if (late_count < 4) fail($sformatf("only %0d reads with a late tap", late_count));

    // RST_N released at the clock edge
    restart(1'b1);
    run(0.52, 90.0, 3);
    tally_valid(2, "after a release at the edge");
    restart(1'b1);
    run(0.91, 70.0, 3);
    tally_valid(2, "after a second release at the edge");

    $display("checks = %0d", checks);
    $display("valid_codes = %0d", valid_total);
    $display("late_reads = %0d", late_total);
    $display("reads = %0d", reads_done);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
