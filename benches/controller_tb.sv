// -----------------------------------------------------------------------------
// controller_tb.sv: self-checking controller bench with a modulator model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller_tb;

  localparam int  TAPS         = 208;
  localparam int  GROUPS       = 12;
  localparam int  WINDOW       = 32;
  localparam int  EVALUATIONS  = 36;
  localparam int  WINDOW_JUMP  = 16;
  localparam int  WINDOW_FIRST = 28;
  localparam int  WINDOW_LAST  = 59;
  localparam int  READ_LAST    = 60;
  localparam int  VALID_CLOCK  = 61;
  localparam int  REST_TAP     = 128;
  localparam int  RESET_LENGTH = 250;
  localparam real PERIOD       = 200.0;
  localparam real PACKET       = 1.0;

  // Placement kinds
  localparam int  NATURAL      = 0;
  localparam int  INSIDE       = 1;
  localparam int  OUTSIDE      = 2;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [1:0]         mode = 2'b00;
  logic               pkt = 1'b0;
  logic               res = 1'b0;
  logic               sample, ren, valid, ovr;
  logic [12:0]        sel_coarse;
  logic [15:0]        sel_fine;
  logic signed [15:0] code;

  controller dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  function automatic int length_of(logic [1:0] value);
    return value == 2'b01 ? 125 : value == 2'b10 ? 500 : 250;
  endfunction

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
  logic decision;

  // HOLD placed on the tap scale
  // A placement sets INT at the edge that closes a conversion to a chosen
  // place between taps, and books the step as input charge of that clock,
  // so that every code still equals its input charge. Its shift moves HOLD
  // for the coarse decisions of its read only, as a coarse error would.
  real place_taps[$];
  real place_shifts[$];
  int  place_kinds[$];
  bit  place_on = 1'b0;
  real place_tap;
  real place_shift;
  int  place_kind;

  function automatic bit above_tap(real charge, int tap);
    return charge > (tap - tap_offset) / 64.0;
  endfunction

  function automatic int residue_of(real charge);
    int taps_below = 0;
    for (int tap = 0; tap < TAPS; tap++)
      if (above_tap(charge, tap)) taps_below++;
    return taps_below;
  endfunction

  function automatic int group_of(real charge);
    int groups_below = 0;
    for (int group = 1; group <= GROUPS; group++)
      if (above_tap(charge, 16 * group)) groups_below++;
    return groups_below;
  endfunction

  function automatic int window_start(int group);
    int start = 16 * group - 8;
    return start < 0 ? 0 : start > TAPS - WINDOW ? TAPS - WINDOW : start;
  endfunction

  // INT at a rising edge holds the packet that the edge ends. The decision
  // and the hold take it in the same process, so that neither depends on the
  // order in which the simulator runs the processes of an edge.
  always @(posedge clk) begin
    int_charge  = int_charge - input_rate + (pkt ? PACKET : 0.0);
    input_total = input_total + input_rate;
    if (rst_n && sample && place_on) begin
      real placed;
      placed      = (place_tap - tap_offset) / 64.0;
      input_total = input_total + int_charge - placed;
      int_charge  = placed;
    end
    decision   <= int_charge < 0.0;
    if (rst_n && sample) begin
      hold_charge = int_charge;
      hold_input  = input_total;
    end
  end

  always @(negedge clk) begin
    pkt <= decision;
  end

  function automatic int selected_tap();
    int coarse = -1, fine = -1;
    for (int i = 0; i < 13; i++) if (sel_coarse[i]) coarse = i;
    for (int i = 0; i < 16; i++) if (sel_fine[i]) fine = i;
    return 16 * coarse + fine;
  endfunction

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // State of the read under way
  int  read_clock = -1;
  real read_shift = 0.0;
  int  read_group;
  int  evaluations = 0;
  bit  coarse_fresh;
  bit  coarse_stale;
  bit  coarse_late = 1'b0;
  int  window_above;
  int  window_up;
  int  window_down;

  // Residue comparator: HOLD against the selected tap at the falling edge
  // With late_res set, a decision that changes RES on a tap within one step
  // of HOLD resolves only at the next rising edge, the very edge that takes
  // RES, as the latch does when HOLD lies close to a tap. This is the
  // crossing tap of a window and the group tap of a coarse step near HOLD.
  bit   late_res = 1'b0;
  bit   res_pending = 1'b0;
  bit   res_delayed;
  logic res_late;
  int   coarse_late_events = 0;
  int   window_late_events = 0;
  bit   read_late_window[$];
  bit   read_late_coarse[$];
  int   late_count;

  always @(negedge clk) begin
    if (ren) begin
      int  tap, index;
      bit  coarse, above, late;
      real shift, place;
      tap    = selected_tap();
      coarse = read_clock >= 0 && read_clock < WINDOW_JUMP;
      shift  = coarse ? read_shift : 0.0;
      above  = above_tap(hold_charge + shift / 64.0, tap);
      place  = 64.0 * hold_charge + tap_offset + shift;
      late   = late_res && res !== above && place > tap - 1.0 && place < tap + 1.0;
      index  = read_late_window.size() - 1;
      evaluations++;
      if (read_clock < 0 || read_clock > WINDOW_LAST)
        fail($sformatf("an evaluation outside a read, in clock %0d", read_clock));
      if (coarse) begin
        coarse_fresh = above;
        coarse_stale = late ? res : above;
        coarse_late  = late;
      end else begin
        window_above += above;
        if (late && res) window_up++;
        if (late && !res) window_down++;
      end
      if (late) begin
        if (index >= 0 && !read_late_window[index] && !read_late_coarse[index]) late_count++;
        if (index >= 0 && coarse) read_late_coarse[index] = 1'b1;
        if (index >= 0 && !coarse) read_late_window[index] = 1'b1;
        if (coarse) coarse_late_events++;
        else        window_late_events++;
        res_late    = above;
        res_delayed = coarse ? coarse_late_events % 2 : window_late_events % 2;
        res_pending = 1'b1;
      end else begin
        res <= above;
      end
    end
  end

  // Alternate late decisions of each phase resolve after the controller's
  // flop has run, so that the bench sees them taken both ways.
  always @(posedge clk) begin
    if (res_pending) begin
      if (res_delayed) #0;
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

  // MODE as the synchronizer sees it
  // A bit that changes at a rising edge may be taken either way there. The
  // options of each edge are a mask over the four MODE values.
  logic [1:0] mode_prior = 2'b00;
  realtime    mode_changed_at[2] = '{-1.0, -1.0};
  int         mode_seen[3] = '{1, 1, 1};

  task automatic set_mode_bit(int position, bit value);
    mode_prior[position]      = mode[position];
    mode_changed_at[position] = $realtime;
    mode[position]            = value;
  endtask

  task automatic set_mode(logic [1:0] value);
    set_mode_bit(0, value[0]);
    set_mode_bit(1, value[1]);
  endtask

  function automatic int mode_options(realtime edge_time);
    int mask = 0;
    for (int value = 0; value < 4; value++) begin
      bit possible = 1'b1;
      for (int position = 0; position < 2; position++) begin
        bit wanted = (value >> position) & 1;
        if (mode_changed_at[position] > edge_time)
          possible &= wanted == mode_prior[position];
        else if (mode_changed_at[position] == edge_time)
          possible &= wanted == mode[position] || wanted == mode_prior[position];
        else
          possible &= wanted == mode[position];
      end
      if (possible) mask |= 1 << value;
    end
    return mask;
  endfunction

  function automatic int length_bit(int length);
    return length == 125 ? 1 : length == 250 ? 2 : length == 500 ? 4 : 0;
  endfunction

  // Lengths that a boundary may load: a value that both of the two samples
  // before it can hold, or the length in force when they can disagree.
  function automatic int lengths_allowed(int latest, int previous, int length_in_force);
    int mask = 0;
    bit can_differ = 1'b0;
    for (int value = 0; value < 4; value++)
      if (((latest >> value) & 1) && ((previous >> value) & 1))
        mask |= length_bit(length_of(2'(value)));
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        if (a != b && ((latest >> a) & 1) && ((previous >> b) & 1)) can_differ = 1'b1;
    if (can_differ) mask |= length_bit(length_in_force);
    return mask;
  endfunction

  // Output checks
  // A late decision can be taken either way, so the bench infers what the
  // controller took: a coarse one from the next select, a window one from
  // the code, and the next code must start from that same residue.
  int   valid_seen = 0;
  int   edge_index = 0;
  int   last_boundary = -1;
  int   allowed_mask = 0;
  int   reads_done = 0;
  int   input_checks = 0;
  int   ovr_codes = 0;
  int   read_clocks = 0;
  int   coarse_taken_fresh = 0;
  int   coarse_taken_stale = 0;
  int   window_taken_fresh = 0;
  int   window_taken_stale = 0;
  int   measured[$];
  logic sample_before = 1'b1;

  // Each read: the closing count and length of its conversion, the model's
  // residue and input, its tap offset, placement, window and decisions
  int   counts[$];
  int   lengths[$];
  int   residues[$];
  real  inputs[$];
  real  offsets[$];
  int   kinds[$];
  int   groups_true[$];
  int   groups_taken[$];
  int   starts[$];
  int   above_low[$];
  int   above_high[$];
  int   above_fresh[$];
  int   taken[$];

  // Every valid code with its flag, the input charge of its conversion on
  // the tap scale, its packet count and length, the model's residues at its
  // ends and the window counts that the controller took at its ends
  int   log_code[$];
  bit   log_ovr[$];
  real  log_input[$];
  int   log_count[$];
  int   log_length[$];
  int   log_start[$];
  int   log_end[$];
  int   log_end_kind[$];
  int   log_end_above[$];
  int   log_end_group[$];
  int   log_end_true_group[$];

  function automatic bit on_an_end(int residue);
    return residue == 0 || residue == TAPS;
  endfunction

  function automatic bit clipped(int read, int residue);
    return residue == starts[read] || residue == starts[read] + WINDOW;
  endfunction

  function automatic int expected_tap(int clock, int group);
    int trial;
    if (clock < WINDOW_JUMP) begin
      trial = group + (8 >> (clock / 4));
      return 16 * (trial > GROUPS ? GROUPS : trial);
    end else if (clock < WINDOW_FIRST) begin
      trial = window_start(group) - WINDOW_FIRST + clock;
      return trial < 0 ? 0 : trial;
    end else if (clock <= WINDOW_LAST) begin
      return window_start(group) + clock - WINDOW_FIRST;
    end
    return REST_TAP;
  endfunction

  function automatic bit expected_ren(int clock);
    return clock >= 0 && ((clock < WINDOW_JUMP && clock % 4 == 2)
                          || (clock >= WINDOW_FIRST && clock <= WINDOW_LAST));
  endfunction

  // Conversion boundary
  // Closes the conversion that ends here and opens the read of its HOLD.
  task automatic begin_read();
    int length = -1, length_in_force = RESET_LENGTH;
    if (last_boundary >= 0) begin
      length = edge_index - last_boundary;
      if ((allowed_mask & length_bit(length)) == 0)
        fail($sformatf("a conversion of %0d clocks, allowed mask %b", length, allowed_mask));
      length_in_force = length;
      measured.push_back(length);
    end
    allowed_mask  = lengths_allowed(mode_seen[1], mode_seen[2], length_in_force);
    last_boundary = edge_index;

    if (evaluations != 0) fail($sformatf("%0d evaluations before the read", evaluations));
    counts.push_back(closing_count);
    lengths.push_back(length);
    residues.push_back(residue_of(hold_charge));
    inputs.push_back(hold_input);
    offsets.push_back(tap_offset);
    kinds.push_back(place_on ? place_kind : NATURAL);
    groups_true.push_back(group_of(hold_charge));
    read_late_window.push_back(1'b0);
    read_late_coarse.push_back(1'b0);
    taken.push_back(-1);
    read_shift   = place_on ? place_shift : 0.0;
    read_clock   = 0;
    read_group   = 0;
    coarse_late  = 1'b0;
    window_above = 0;
    window_up    = 0;
    window_down  = 0;

    place_on = place_taps.size() > 0;
    if (place_on) begin
      place_tap   = place_taps.pop_front();
      place_shift = place_shifts.pop_front();
      place_kind  = place_kinds.pop_front();
    end
  endtask

  // Coarse step taken
  // The controller's group after each step shows in the next select.
  task automatic take_group();
    int step, weight, trial, fresh, stale;
    step   = read_clock / 4 - 1;
    weight = 8 >> step;
    trial  = read_group + weight;
    fresh  = read_group + (coarse_fresh && trial <= GROUPS ? weight : 0);
    stale  = read_group + (coarse_stale && trial <= GROUPS ? weight : 0);
    if (coarse_late && fresh != stale) begin
      if (selected_tap() == expected_tap(read_clock, fresh)) begin
        read_group = fresh;
        coarse_taken_fresh++;
      end else begin
        read_group = stale;
        coarse_taken_stale++;
      end
    end else begin
      read_group = fresh;
    end
    coarse_late = 1'b0;
  endtask

  // End of the window
  task automatic end_read();
    int index = residues.size() - 1;
    if (evaluations != EVALUATIONS)
      fail($sformatf("a read of %0d evaluations, not %0d", evaluations, EVALUATIONS));
    evaluations = 0;
    reads_done++;
    groups_taken.push_back(read_group);
    starts.push_back(window_start(read_group));
    above_low.push_back(window_above - window_down);
    above_high.push_back(window_above + window_up);
    above_fresh.push_back(window_above);
  endtask

  // Code against the two reads of its conversion
  task automatic check_code();
    int  index, start_residue, end_residue, found;
    real input_code, slack;
    bit  in_range, start_clipped, end_clipped;
    index = residues.size() - 1;
    valid_seen++;
    if (read_clock != VALID_CLOCK)
      fail($sformatf("VALID in clock %0d of the read, not %0d", read_clock, VALID_CLOCK));
    if (index < 1 || starts.size() != index + 1) begin
      fail("VALID for a read that has no start");
      return;
    end
    if (read_clock > read_clocks) read_clocks = read_clock;

    found = 0;
    for (int first = above_low[index - 1]; first <= above_high[index - 1] && !found; first++)
      for (int last = above_low[index]; last <= above_high[index] && !found; last++) begin
        start_residue = starts[index - 1] + first;
        end_residue   = starts[index] + last;
        if (taken[index - 1] >= 0 && start_residue != taken[index - 1]) continue;
        if (64 * counts[index] + start_residue - end_residue == int'(code)) found = 1;
      end
    if (!found) begin
      fail($sformatf("code %0d, model %0d (count %0d, residues %0d %0d, windows at %0d %0d)", code,
                     64 * counts[index] + residues[index - 1] - residues[index], counts[index],
                     residues[index - 1], residues[index], starts[index - 1], starts[index]));
      start_residue = taken[index - 1] >= 0 ? taken[index - 1] : starts[index - 1] + above_low[index - 1];
      end_residue   = starts[index] + above_low[index];
    end
    if (taken[index - 1] < 0) taken[index - 1] = start_residue;
    taken[index] = end_residue;
    if (above_high[index] != above_low[index]) begin
      if (end_residue - starts[index] == above_fresh[index]) window_taken_fresh++;
      else                                                   window_taken_stale++;
    end

    // A read inside its window is the model's residue, one step up or down
    // with a late crossing.
    start_clipped = clipped(index - 1, start_residue);
    end_clipped   = clipped(index, end_residue);
    if (!end_clipped && (end_residue < residues[index] - (above_high[index] - above_low[index])
                         || end_residue > residues[index] + (above_high[index] - above_low[index])))
      fail($sformatf("residue %0d inside its window for HOLD at residue %0d", end_residue, residues[index]));
    if (ovr !== (counts[index] == lengths[index] || start_clipped || end_clipped))
      fail($sformatf("ovr %b for count %0d of %0d, residues %0d %0d in windows at %0d %0d", ovr,
                     counts[index], lengths[index], start_residue, end_residue, starts[index - 1],
                     starts[index]));

    // A code whose count and residues are in range, and whose two reads saw
    // the same tap offset, is the input charge of its conversion on the tap
    // scale within one step, and one more for each of its two reads whose
    // crossing tap resolved late.
    input_code = 64.0 * (inputs[index] - inputs[index - 1]);
    in_range   = counts[index] < lengths[index] && !start_clipped && !end_clipped
                 && offsets[index - 1] == offsets[index];
    slack      = 1.0 + read_late_window[index - 1] + read_late_window[index];
    if (in_range) begin
      input_checks++;
      if (real'(code) - input_code >= slack || input_code - real'(code) >= slack)
        fail($sformatf("code %0d for an input of %0.3f steps", code, input_code));
    end
    ovr_codes += ovr;
    log_code.push_back(code);
    log_ovr.push_back(ovr);
    log_input.push_back(input_code);
    log_count.push_back(counts[index]);
    log_length.push_back(lengths[index]);
    log_start.push_back(residues[index - 1]);
    log_end.push_back(residues[index]);
    log_end_kind.push_back(kinds[index]);
    log_end_above.push_back(end_residue - starts[index]);
    log_end_group.push_back(groups_taken[index]);
    log_end_true_group.push_back(groups_true[index]);
  endtask

  always @(posedge clk) begin
    int tap;
    #1;
    checks++;
    edge_index++;
    if (any_unknown()) begin
      unknowns++;
      fail("an output is unknown");
    end
    if ($countones(sel_coarse) != 1 || $countones(sel_fine) != 1)
      fail($sformatf("selects not one-hot: %b %b", sel_coarse, sel_fine));

    if (rst_n && sample_before && !sample) begin
      begin_read();
    end else if (read_clock >= 0) begin
      read_clock++;
    end

    if (read_clock > 0 && read_clock <= WINDOW_JUMP && read_clock % 4 == 0) take_group();
    tap = selected_tap();
    if (read_clock >= 0 && read_clock <= READ_LAST) begin
      if (tap != expected_tap(read_clock, read_group))
        fail($sformatf("tap %0d in clock %0d of the read, not %0d", tap, read_clock,
                       expected_tap(read_clock, read_group)));
    end else if (tap != REST_TAP) begin
      fail($sformatf("selects rest on tap %0d between reads", tap));
    end
    if (ren !== expected_ren(read_clock))
      fail($sformatf("REN %b in clock %0d of the read", ren, read_clock));
    if (read_clock == READ_LAST) end_read();

    if (valid)
      check_code();
    else if (read_clock == VALID_CLOCK && residues.size() > 1)
      fail("no VALID at the end of a read");

    mode_seen[2] = mode_seen[1];
    mode_seen[1] = mode_seen[0];
    mode_seen[0] = mode_options($realtime - 1.0);
    sample_before = sample;
  end

  // A reset ends a read at once, also between two edges.
  always @(negedge rst_n) begin
    read_clock  = -1;
    evaluations = 0;
    res_pending = 1'b0;
  end

  // Scenarios
  task automatic run(real rate, real offset, int conversions);
    input_rate = rate;
    tap_offset = offset;
    repeat (conversions * length_of(mode)) @(posedge clk);
  endtask

  task automatic place(real tap, real shift, int kind);
    place_taps.push_back(tap);
    place_shifts.push_back(shift);
    place_kinds.push_back(kind);
  endtask

  // The bench forgets the conversions before a reset.
  task automatic forget();
    counts.delete();
    lengths.delete();
    residues.delete();
    inputs.delete();
    offsets.delete();
    kinds.delete();
    groups_true.delete();
    groups_taken.delete();
    starts.delete();
    above_low.delete();
    above_high.delete();
    above_fresh.delete();
    taken.delete();
    read_late_window.delete();
    read_late_coarse.delete();
    late_count    = 0;
    valid_seen    = 0;
    last_boundary = -1;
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
  // add up to the input charge within one step. MODE is set in reset, and
  // every code must have the count range of its mode.
  task automatic over_range_and_recovery(logic [1:0] value);
    int  first, clean_before, recovered, flagged, full_scale = 0, clocks = length_of(value);
    real codes, charge;
    set_mode(value);
    restart(1'b0);
    run(0.46, 90.0, 3);
    first = log_code.size();
    run(1.0, 90.0, 2);
    run(1.2, 90.0, 3);
    run(0.46, 90.0, 6);
    tally_valid(13, $sformatf("in the over-range case in mode %0d", value));

    clean_before = -1;
    recovered    = -1;
    flagged      = 0;
    for (int i = first; i < log_code.size(); i++) begin
      if (log_length[i] != clocks)
        fail($sformatf("a conversion of %0d clocks in mode %0d", log_length[i], value));
      if (log_count[i] > clocks)
        fail($sformatf("a count of %0d in mode %0d", log_count[i], value));
      if (log_count[i] == clocks && !on_an_end(log_start[i]) && !on_an_end(log_end[i])) begin
        full_scale++;
        if (!log_ovr[i])
          fail($sformatf("code %0d with a packet in every clock without OVR", log_code[i]));
        if (log_code[i] - log_input[i] >= 1.0 || log_input[i] - log_code[i] >= 1.0)
          fail($sformatf("code %0d at full scale for an input of %0.3f steps", log_code[i], log_input[i]));
      end
      if (log_input[i] > 64.0 * clocks && !log_ovr[i])
        fail($sformatf("code %0d over range (input %0.1f steps) without OVR", log_code[i], log_input[i]));
      if ((log_count[i] == clocks || log_start[i] == 0 || log_end[i] == 0) && !log_ovr[i])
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
    overrange_flagged += flagged;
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
    int first, clipped_codes = 0, last_ovr = -1;
    restart(1'b0);
    run(0.46, 90.0, 2);
    first = log_code.size();
    run(-0.002, 90.0, 6);
    run(0.46, 90.0, 3);
    tally_valid(10, "with HOLD drifting up");
    for (int i = first; i < log_code.size(); i++) begin
      if (log_start[i] == TAPS || log_end[i] == TAPS) begin
        clipped_codes++;
        if (!log_ovr[i])
          fail($sformatf("code %0d with a read on the last tap without OVR", log_code[i]));
      end else if (log_ovr[i]) begin
        fail($sformatf("OVR on code %0d with residues %0d %0d", log_code[i], log_start[i], log_end[i]));
      end
      if (log_ovr[i]) last_ovr = i;
    end
    if (clipped_codes < 3)
      fail($sformatf("only %0d codes with a read on the last tap", clipped_codes));
    if (last_ovr < 0 || log_code.size() - last_ovr < 2)
      fail("OVR not cleared after HOLD returns onto the ramp");
    drift_flagged = clipped_codes;
  endtask

  // RST_N pulsed low
  // The pulse comes while OVR is high from a conversion over range, with INT
  // back in range, 0.3 of a clock into the given clock of a conversion. Reset
  // clears OVR, VALID and CODE at once; the conversion under way gives no
  // code; the first read after release is a start read with no VALID, and
  // the next code is valid, unflagged and checked like every other. A pulse
  // in the clock where VALID is high ends that VALID at once. The task
  // starts after the last code that the bench has counted.
  task automatic reset_pulse(int at_clock, real width, string what);
    int edges = 0, counted = valid_seen, reads_before;
    @(negedge sample) input_rate = 1.2;
    @(negedge sample) input_rate = 0.46;
    @(negedge sample);
    repeat (at_clock) @(posedge clk);
    #(PERIOD * 0.3);
    if (ovr !== 1'b1) fail($sformatf("OVR not high before the reset %s", what));
    if (valid !== (at_clock == VALID_CLOCK)) fail($sformatf("VALID %b before the reset %s", valid, what));
    if (valid_seen - counted != 2 + (at_clock > READ_LAST))
      fail($sformatf("%0d valid codes before the reset %s, not %0d", valid_seen - counted, what,
                     2 + (at_clock > READ_LAST)));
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
    reads_before = reads_done;
    do begin
      @(posedge clk);
      #2;
      edges++;
      if (ovr !== 1'b0) fail($sformatf("OVR high after the reset %s", what));
      if (valid) fail($sformatf("VALID for a read %s that has no start", what));
    end while (reads_done - reads_before < 2 && edges < 3 * length_of(mode));
    @(posedge clk);
    #2;
    if (valid !== 1'b1) fail($sformatf("no valid code after the reset %s", what));
    if (ovr !== 1'b0) fail($sformatf("OVR on the first code after the reset %s", what));
    tally_valid(1, $sformatf("after the reset %s", what));
  endtask

  // HOLD on a group's tap
  // HOLD half a step below or above a group tap, with that coarse decision
  // taken rightly and wrongly. The window's reach beyond the group keeps
  // HOLD inside it, so every code is right and unflagged. Groups 1 and 12
  // are the clamped windows, and above group 12 the trials beyond the last
  // group are evaluated and ignored.
  int coarse_high = 0;
  int coarse_low = 0;

  task automatic group_boundaries();
    int first, placed = 0, groups[5] = '{1, 4, 8, 11, 12};
    restart(1'b0);
    run(0.46, 90.0, 2);
    first = log_code.size();
    foreach (groups[i]) begin
      place(16.0 * groups[i] - 0.5,  0.0, INSIDE);
      place(16.0 * groups[i] - 0.5,  1.0, INSIDE);
      place(16.0 * groups[i] + 0.5,  0.0, INSIDE);
      place(16.0 * groups[i] + 0.5, -1.0, INSIDE);
    end
    run(0.46, 90.0, 23);
    tally_valid(24, "with HOLD on group taps");
    for (int i = first; i < log_code.size(); i++) begin
      if (log_ovr[i]) fail($sformatf("OVR on code %0d with HOLD on a group tap", log_code[i]));
      if (log_end_kind[i] != INSIDE) continue;
      placed++;
      if (log_end_group[i] > log_end_true_group[i]) coarse_high++;
      if (log_end_group[i] < log_end_true_group[i]) coarse_low++;
    end
    if (placed != 20 || coarse_high != 5 || coarse_low != 5)
      fail($sformatf("%0d reads on group taps, %0d decided high and %0d low wrongly", placed,
                     coarse_high, coarse_low));
  endtask

  // HOLD outside its window
  // A coarse error of 20 taps puts HOLD below or above the window; one of 7
  // taps stays inside it. HOLD below the first tap or above the last is the
  // clamped case. A read outside its window flags the two codes that it
  // ends and starts, and the codes are still the sum of count and window.
  int below_window = 0;
  int above_window = 0;
  int string_ends = 0;

  task automatic outside_window();
    int first, reads_inside = 0;
    restart(1'b0);
    run(0.46, 90.0, 2);
    first = log_code.size();
    place( 35.5,  20.0, OUTSIDE);
    place( 60.5, -20.0, OUTSIDE);
    place(131.5,  20.0, OUTSIDE);
    place(156.5, -20.0, OUTSIDE);
    place( 73.5,   7.0, INSIDE);
    place( 86.5,  -7.0, INSIDE);
    place(100.5,   0.0, NATURAL);
    place( -2.5,   0.0, OUTSIDE);
    place(  0.5,   0.0, INSIDE);
    place(100.5,   0.0, NATURAL);
    place(210.5,   0.0, OUTSIDE);
    place(206.5,   0.0, INSIDE);
    run(0.46, 90.0, 16);
    tally_valid(17, "with HOLD outside its window");
    for (int i = first; i < log_code.size(); i++) begin
      if (log_end_kind[i] == OUTSIDE) begin
        if (!log_ovr[i] || (i + 1 < log_code.size() && !log_ovr[i + 1]))
          fail($sformatf("a read outside its window, %0d taps above its start, without OVR",
                         log_end_above[i]));
        if (on_an_end(log_end[i])) string_ends++;
        else if (log_end_above[i] == 0) below_window++;
        else if (log_end_above[i] == WINDOW) above_window++;
        else fail($sformatf("HOLD at residue %0d inside the window", log_end[i]));
      end else if (log_end_kind[i] == INSIDE) begin
        reads_inside++;
        if (log_end_above[i] == 0 || log_end_above[i] == WINDOW)
          fail($sformatf("HOLD at residue %0d outside the window", log_end[i]));
      end
    end
    if (below_window != 2 || above_window != 2 || string_ends != 2 || reads_inside != 4)
      fail($sformatf("%0d reads below, %0d above the window, %0d at the string's ends, %0d inside",
                     below_window, above_window, string_ends, reads_inside));
  endtask

  // RES at the edge in the coarse phase
  // HOLD half a step from the group tap of a coarse step whose RES differs
  // from the step before, so that this decision resolves at the edge that
  // takes it, both ways. Every window crossing resolves late too.
  task automatic late_coarse();
    int fresh = coarse_taken_fresh, stale = coarse_taken_stale;
    restart(1'b0);
    run(0.46, 90.0, 2);
    late_res = 1'b1;
    repeat (2) begin
      place( 95.5, 0.0, INSIDE);
      place(175.5, 0.0, INSIDE);
      place(191.5, 0.0, INSIDE);
      place( 80.5, 0.0, INSIDE);
      place( 32.5, 0.0, INSIDE);
    end
    run(0.46, 90.0, 12);
    late_res = 1'b0;
    run(0.46, 90.0, 2);
    tally_valid(15, "with late coarse decisions");
    if (coarse_taken_fresh - fresh < 3 || coarse_taken_stale - stale < 3)
      fail($sformatf("late coarse decisions taken %0d times fresh and %0d stale",
                     coarse_taken_fresh - fresh, coarse_taken_stale - stale));
  endtask

  // Reset released with MODE set
  // MODE changes during reset, and the first valid code must be counted over
  // the length that MODE selects.
  task automatic reset_with_mode(logic [1:0] value);
    int clocks = length_of(value), first;
    rst_n = 1'b0;
    #(PERIOD * 1.3);
    set_mode(value);
    #(PERIOD * 2.0);
    forget();
    @(negedge clk) rst_n = 1'b1;
    first = log_code.size();
    run(0.46, 90.0, 3);
    tally_valid(2, $sformatf("from reset in mode %0d", value));
    if (log_code.size() - first < 1 || log_length[first] != clocks)
      fail($sformatf("first code from reset in mode %0d over %0d clocks, not %0d", value,
                     log_code.size() > first ? log_length[first] : 0, clocks));
    else if (log_count[first] < 0.46 * clocks - 2 || log_count[first] > 0.46 * clocks + 2)
      fail($sformatf("first code from reset in mode %0d with %0d packets", value, log_count[first]));
  endtask

  // MODE changed against a conversion boundary
  // The change comes a given number of edges before a boundary, at the edge
  // itself or half a clock before it. The conversion that it falls in keeps
  // its length; the next one keeps it too when the change is within three
  // samples of its boundary; every later one has the new length.
  int mode_changes = 0;

  task automatic mode_change(logic [1:0] from, logic [1:0] to, int edges_before, bit at_edge);
    int first, old_length = length_of(from), new_length = length_of(to);
    set_mode(from);
    run(0.46, 90.0, 2);
    @(negedge sample);
    #2;
    first = measured.size();
    repeat (old_length - edges_before - (at_edge ? 0 : 1)) @(posedge clk);
    if (!at_edge) #(PERIOD / 2);
    set_mode(to);
    repeat (3) @(negedge sample);
    #2;
    mode_changes++;
    if (measured.size() - first < 3) begin
      fail($sformatf("only %0d conversions after MODE changed", measured.size() - first));
    end else begin
      if (measured[first] != old_length)
        fail($sformatf("the conversion in which MODE changed ran %0d clocks", measured[first]));
      if (edges_before <= 2 && measured[first + 1] != old_length)
        fail($sformatf("MODE changed %0d edges before a boundary set its length", edges_before));
      if (edges_before >= 3 + at_edge && measured[first + 1] != new_length)
        fail($sformatf("MODE changed %0d edges before a boundary left the old length", edges_before));
      for (int i = first + 2; i < measured.size(); i++)
        if (measured[i] != new_length)
          fail($sformatf("a conversion of %0d clocks after MODE changed to %0d", measured[i], to));
    end
  endtask

  // MODE bits on different edges
  // From 01 to 10 and back, one bit a clock before the other, so that the
  // synchronizer takes 11 or 00 for one sample. No conversion may run at the
  // length of that value.
  task automatic mode_skew(logic [1:0] from, logic [1:0] to, int first_bit, int edges_before);
    int first, old_length = length_of(from);
    set_mode(from);
    run(0.46, 90.0, 2);
    @(negedge sample);
    #2;
    first = measured.size();
    repeat (old_length - edges_before - 1) @(posedge clk);
    #(PERIOD / 2);
    set_mode_bit(first_bit, to[first_bit]);
    #(PERIOD);
    set_mode_bit(1 - first_bit, to[1 - first_bit]);
    repeat (3) @(negedge sample);
    #2;
    mode_changes++;
    for (int i = first; i < measured.size(); i++)
      if (measured[i] != old_length && measured[i] != length_of(to))
        fail($sformatf("a conversion of %0d clocks, the length of the passing MODE value", measured[i]));
    if (measured.size() < first + 3 || measured[measured.size() - 1] != length_of(to))
      fail($sformatf("MODE skewed to %0d did not set its length", to));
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
    over_range_and_recovery(2'b00);
    reversed_current();
    hold_drift_to_last_tap();
    reset_pulse(225, 3.3, "in a conversion");
    reset_pulse(40, 2.6, "in a window");
    reset_pulse(10, 0.4, "shorter than a clock in the coarse phase");
    reset_pulse(VALID_CLOCK, 0.4, "shorter than a clock while VALID is high");

    // Coarse decisions and windows
    group_boundaries();
    outside_window();
    late_coarse();
    if (window_taken_fresh < 2 || window_taken_stale < 2)
      fail($sformatf("late window taps taken %0d times fresh and %0d stale", window_taken_fresh,
                     window_taken_stale));

    // Conversion-time modes
    over_range_and_recovery(2'b01);
    over_range_and_recovery(2'b10);
    over_range_and_recovery(2'b11);
    reset_with_mode(2'b01);
    reset_with_mode(2'b10);
    set_mode(2'b00);
    restart(1'b0);
    for (int edges = 0; edges <= 5; edges++) begin
      mode_change(2'b00, 2'b01, edges, 1'b1);
      mode_change(2'b01, 2'b10, edges, 1'b0);
    end
    mode_change(2'b10, 2'b00, 100, 1'b0);
    mode_change(2'b00, 2'b11, 60, 1'b0);
    for (int edges = 0; edges <= 5; edges++) begin
      mode_skew(2'b01, 2'b10, 1, edges);
      mode_skew(2'b01, 2'b10, 0, edges);
      mode_skew(2'b10, 2'b01, 1, edges);
      mode_skew(2'b10, 2'b01, 0, edges);
    end
    run(0.46, 90.0, 1);
    valid_total += valid_seen;

    $display("checks = %0d", checks);
    $display("valid_codes = %0d", valid_total);
    $display("late_reads = %0d", late_total);
    $display("reads = %0d", reads_done);
    $display("input_checks = %0d", input_checks);
    $display("ovr_codes = %0d", ovr_codes);
    $display("overrange_flagged = %0d", overrange_flagged);
    $display("reversed_codes = %0d", reversed_codes);
    $display("drift_flagged = %0d", drift_flagged);
    $display("coarse_wrong_high = %0d", coarse_high);
    $display("coarse_wrong_low = %0d", coarse_low);
    $display("below_window = %0d", below_window);
    $display("above_window = %0d", above_window);
    $display("string_ends = %0d", string_ends);
    $display("late_coarse_fresh = %0d", coarse_taken_fresh);
    $display("late_coarse_stale = %0d", coarse_taken_stale);
    $display("late_window_fresh = %0d", window_taken_fresh);
    $display("late_window_stale = %0d", window_taken_stale);
    $display("mode_changes = %0d", mode_changes);
    $display("read_clocks = %0d", read_clocks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
