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
  real input_total = 0.0;
  real int_charge;
  real hold_charge;
  real hold_input;
  real tap_offset;
  int  failures = 0;
  int  unknowns = 0;
  int  checks = 0;

  int  count_model;
  int  closing_count;
  int  counts[$];
  int  residues[$];
  real inputs[$];
  real offsets[$];
  bit  late_reads[0:63];
  int  late_count;
  logic decision;

  function automatic int residue_of(real charge);
    int taps_below = 0;
    for (int tap = 0; tap < TAPS; tap++)
      if (charge > (tap - tap_offset) / 64.0) taps_below++;
    return taps_below;
  endfunction

  // INT at a rising edge holds the packet that the edge ends. The decision
  // and the hold take it in the same process, so that neither depends on the
  // order in which the simulator runs the processes of an edge.
  always @(posedge clk) begin
    int_charge  = int_charge - input_rate + (pkt ? PACKET : 0.0);
    input_total = input_total + input_rate;
    decision   <= int_charge < 0.0;
    if (rst_n && sample) begin
      hold_charge = int_charge;
      hold_input  = input_total;
    end
  end

  always @(negedge clk) begin
    pkt <= decision;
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
  int   input_checks = 0;
  int   ovr_codes = 0;
  logic sample_before = 1'b1;
  logic ren_before = 1'b0;

  // Every valid code with its flag, the input charge of its conversion on
  // the tap scale, its packet count and the model's residues at its ends
  int   log_code[$];
  bit   log_ovr[$];
  real  log_input[$];
  int   log_count[$];
  int   log_start[$];
  int   log_end[$];

  function automatic bit on_an_end(int residue);
    return residue == 0 || residue == TAPS;
  endfunction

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
      inputs.push_back(hold_input);
      offsets.push_back(tap_offset);
      if (taken.size() == 0) taken.push_back(residues[0]);
      if (!ren) fail("the read does not start at the edge that opens the hold");
    end
    if (rst_n && ren && !ren_before && !(sample_before && !sample))
      fail("the read starts while the hold still tracks INT");
    if (ren_before && !ren && rst_n) ren_fell = edge_index;

    if (valid) begin
      int  start_residue, end_residue, model_end, expected;
      real input_code, slack;
      bit  in_range;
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

      // A code whose count and residues are in range, and whose two reads saw
      // the same tap offset, is the input charge of its conversion on the tap
      // scale within one step, and one more for each of its two reads whose
      // crossing tap resolved late.
      input_code = 64.0 * (inputs[expected_index] - inputs[expected_index - 1]);
      in_range   = counts[expected_index] < CLOCKS && !on_an_end(residues[expected_index - 1])
                   && !on_an_end(model_end) && offsets[expected_index - 1] == offsets[expected_index];
      slack      = 1.0 + late_reads[expected_index - 1] + late_reads[expected_index];
      if (in_range) begin
        input_checks++;
        if (real'(code) - input_code >= slack || input_code - real'(code) >= slack)
          fail($sformatf("code %0d for an input of %0.3f steps", code, input_code));
      end
      ovr_codes += ovr;
      log_code.push_back(code);
      log_ovr.push_back(ovr);
      log_input.push_back(input_code);
      log_count.push_back(counts[expected_index]);
      log_start.push_back(residues[expected_index - 1]);
      log_end.push_back(model_end);
    end

    sample_before = sample;
    ren_before    = ren;
  end

  // Evaluations of each read
  // Every read evaluates the same taps in the same order, so that the
  // comparator's kick on HOLD is the same in every conversion. A reset ends
  // a read at once, also between two falling edges.
  always @(negedge clk or negedge rst_n) begin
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

  // The bench forgets the conversions before a reset.
  task automatic forget();
    counts.delete();
    residues.delete();
    inputs.delete();
    offsets.delete();
    taken.delete();
    foreach (late_reads[i]) late_reads[i] = 1'b0;
    late_count     = 0;
    expected_index = 0;
    valid_seen     = 0;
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
    forget();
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

  int overrange_flagged = 0;
  int reversed_codes = 0;
  int drift_flagged = 0;

  // Over range and recovery
  // First two conversions at one packet a clock, full scale: a packet comes
  // in every clock while the reads stay on the ramp. The code is right, but
  // the controller cannot tell full scale from over range, so it carries
  // OVR. Then three conversions at 1.2 packets a clock: INT runs below the
  // ramp and the reads clip at the first tap. Every code over range carries
  // OVR, and so does every code with a clipped read, until the first code
  // after the input returns into range whose reads are both on the ramp.
  // That code and the ones after it are right and unflagged. Each clipped
  // residue ends one code and starts the next, so the codes from the last
  // unflagged one before the episode to the first unflagged one after it
  // add up to the input charge within one step.
  task automatic over_range_and_recovery();
    int  first, clean_before, recovered, flagged, full_scale = 0;
    real codes, charge;
    restart(1'b0);
    run(0.46, 90.0, 3);
    first = log_code.size();
    run(1.0, 90.0, 2);
    run(1.2, 90.0, 3);
    run(0.46, 90.0, 6);
    tally_valid(13, "in the over-range case");

    clean_before = -1;
    recovered    = -1;
    flagged      = 0;
    for (int i = first; i < log_code.size(); i++) begin
      if (log_count[i] == CLOCKS && !on_an_end(log_start[i]) && !on_an_end(log_end[i])) begin
        full_scale++;
        if (!log_ovr[i])
          fail($sformatf("code %0d with a packet in every clock without OVR", log_code[i]));
        if (log_code[i] - log_input[i] >= 1.0 || log_input[i] - log_code[i] >= 1.0)
          fail($sformatf("code %0d at full scale for an input of %0.3f steps", log_code[i], log_input[i]));
      end
      if (log_input[i] > 64.0 * CLOCKS && !log_ovr[i])
        fail($sformatf("code %0d over range (input %0.1f steps) without OVR", log_code[i], log_input[i]));
      if ((log_count[i] == CLOCKS || log_start[i] == 0 || log_end[i] == 0) && !log_ovr[i])
        fail($sformatf("code %0d with count %0d and residues %0d %0d without OVR",
                       log_code[i], log_count[i], log_start[i], log_end[i]));
      if (log_ovr[i]) begin
        flagged++;
        if (clean_before < 0) clean_before = i - 1;
        if (recovered >= 0) fail("OVR again after the recovery");
      end else if (clean_before >= 0 && recovered < 0) begin
        recovered = i;
      end
    end
    if (full_scale < 1)
      fail("no code with a packet in every clock and both reads on the ramp");
    if (clean_before < first - 1 || recovered < 0 || flagged < 3) begin
      fail($sformatf("over range: %0d codes with OVR, recovery at code %0d", flagged, recovered - first));
    end else begin
      codes  = 0.0;
      charge = 0.0;
      for (int i = clean_before + 1; i <= recovered; i++) begin
        codes  += log_code[i];
        charge += log_input[i];
      end
      if (codes - charge >= 1.0 || charge - codes >= 1.0)
        fail($sformatf("codes of the over-range episode add up to %0.0f for an input of %0.3f steps",
                       codes, charge));
      if (log_code.size() - recovered < 3)
        fail("fewer than three codes after the recovery");
    end
    overrange_flagged = flagged;
  endtask

  // Reversed photodiode current
  // The injection transistor cuts off and no charge reaches INT, so the
  // model takes a zero input: PKT stays low and HOLD stays where it was. The
  // controller cannot tell this from dark. Every code of a conversion with
  // no input reads zero within one residue step, VALID comes once a
  // conversion, and OVR stays low since no read clips. The crossing tap of
  // each read resolves late, so that the reads are taken one step apart
  // both ways.
  task automatic reversed_current();
    int first, zero_codes = 0;
    restart(1'b0);
    run(0.46, 90.0, 2);
    first    = log_code.size();
    late_res = 1'b1;
    run(0.0, 90.0, 5);
    late_res = 1'b0;
    tally_valid(6, "with a reversed current");
    for (int i = first; i < log_code.size(); i++) begin
      if (log_input[i] != 0.0) continue;
      zero_codes++;
      if (log_code[i] < -1 || log_code[i] > 1)
        fail($sformatf("code %0d with no input, not within one step of zero", log_code[i]));
      if (log_ovr[i])
        fail($sformatf("OVR with no input and residues %0d %0d", log_start[i], log_end[i]));
    end
    if (zero_codes < 4)
      fail($sformatf("only %0d codes with no input", zero_codes));
    reversed_codes = zero_codes;
  endtask

  // HOLD drifting up to the last tap
  // Charge leaks onto INT at half a packet a conversion with no packets, so
  // HOLD rises 32 steps a conversion until the reads clip at the last tap.
  // The codes before the clip read the leak, about -32, unflagged; every
  // code with a read on the last tap carries OVR, and the input's return
  // into range clears it.
  task automatic hold_drift_to_last_tap();
    int first, clipped = 0, last_ovr = -1;
    restart(1'b0);
    run(0.46, 90.0, 2);
    first = log_code.size();
    run(-0.002, 90.0, 6);
    run(0.46, 90.0, 3);
    tally_valid(10, "with HOLD drifting up");
    for (int i = first; i < log_code.size(); i++) begin
      if (log_start[i] == TAPS || log_end[i] == TAPS) begin
        clipped++;
        if (!log_ovr[i])
          fail($sformatf("code %0d with a read on the last tap without OVR", log_code[i]));
      end else if (log_ovr[i]) begin
        fail($sformatf("OVR on code %0d with residues %0d %0d", log_code[i], log_start[i], log_end[i]));
      end
      if (log_ovr[i]) last_ovr = i;
    end
    if (clipped < 3)
      fail($sformatf("only %0d codes with a read on the last tap", clipped));
    if (last_ovr < 0 || log_code.size() - last_ovr < 2)
      fail("OVR not cleared after HOLD returns onto the ramp");
    drift_flagged = clipped;
  endtask

  // RST_N pulsed low
  // The pulse comes while OVR is high from a conversion over range, with INT
  // back in range, 0.3 of a clock into the given clock of a conversion. Reset
  // clears OVR, VALID and CODE at once; the conversion under way gives no
  // code; the first read after release is a start read with no VALID, and
  // the next code is valid, unflagged and checked like every other. A pulse
  // in clock TAPS + 1, where VALID is high, ends that VALID at once. The
  // task starts after the last code that the bench has counted.
  task automatic reset_pulse(int at_clock, real width, string what);
    int   fell = 0, edges = 0, counted = valid_seen;
    logic was_ren;
    @(negedge sample) input_rate = 1.2;
    @(negedge sample) input_rate = 0.46;
    @(negedge sample);
    repeat (at_clock) @(posedge clk);
    #(PERIOD * 0.3);
    if (ovr !== 1'b1) fail($sformatf("OVR not high before the reset %s", what));
    if (valid !== (at_clock == TAPS + 1)) fail($sformatf("VALID %b before the reset %s", valid, what));
    if (valid_seen - counted != 2 + (at_clock > TAPS))
      fail($sformatf("%0d valid codes before the reset %s, not %0d", valid_seen - counted, what,
                     2 + (at_clock > TAPS)));
    valid_total += valid_seen - counted;
    rst_n = 1'b0;
    #1;
    if (any_unknown()) begin
      unknowns++;
      fail($sformatf("an output is unknown in the reset %s", what));
    end
    if (ovr !== 1'b0 || valid !== 1'b0 || code !== 16'sd0 || sample !== 1'b1 || ren !== 1'b0)
      fail($sformatf("reset %s: OVR %b, VALID %b, CODE %0d, SAMPLE %b, REN %b",
                     what, ovr, valid, code, sample, ren));
    forget();
    #(PERIOD * width - 1.0);
    rst_n = 1'b1;
    do begin
      was_ren = ren;
      @(posedge clk);
      #1;
      edges++;
      if (ovr !== 1'b0) fail($sformatf("OVR high after the reset %s", what));
      if (valid && fell < 2) fail($sformatf("VALID for a read %s that has no start", what));
      if (was_ren && !ren) fell++;
    end while (!(fell == 2 && !was_ren) && edges < 3 * CLOCKS);
    if (valid !== 1'b1) fail($sformatf("no valid code after the reset %s", what));
    #1;
    tally_valid(1, $sformatf("after the reset %s", what));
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

    // Bad input and reset in the middle of a conversion or read
    over_range_and_recovery();
    reversed_current();
    hold_drift_to_last_tap();
    reset_pulse(225, 3.3, "in a conversion");
    reset_pulse(100, 2.6, "in a read");
    reset_pulse(60, 0.4, "shorter than a clock in a read");
    reset_pulse(TAPS + 1, 0.4, "shorter than a clock while VALID is high");

    $display("checks = %0d", checks);
    $display("valid_codes = %0d", valid_total);
    $display("late_reads = %0d", late_total);
    $display("reads = %0d", reads_done);
    $display("input_checks = %0d", input_checks);
    $display("ovr_codes = %0d", ovr_codes);
    $display("overrange_flagged = %0d", overrange_flagged);
    $display("reversed_codes = %0d", reversed_codes);
    $display("drift_flagged = %0d", drift_flagged);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
