// -----------------------------------------------------------------------------
// controller.sv: packet count, residue read and code arithmetic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller #(
  parameter int PACKET = 64
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [1:0]          mode,
  input  logic                pkt,
  input  logic                res,
  output logic                sample,
  output logic                ren,
  output logic [12:0]         sel_coarse,
  output logic [15:0]         sel_fine,
  output logic signed [15:0]  code,
  output logic                valid,
  output logic                ovr
);

  // Read schedule, in clocks of the conversion
  localparam int GROUPS       = 12;
  localparam int WINDOW_JUMP  = 16;
  localparam int WINDOW_FIRST = 28;
  localparam int WINDOW_LAST  = 59;
  localparam int READ_LAST    = 60;
  localparam int WINDOW       = 32;
  localparam int LAST_START   = 176;

  logic [1:0]  reset_sync;
  logic [1:0]  mode_meta;
  logic [1:0]  mode_taken;
  logic [1:0]  mode_before;
  logic [1:0]  mode_used;
  logic        res_taken;
  logic [8:0]  clock_index;
  logic [8:0]  count;
  logic [8:0]  count_done;
  logic        saturated_done;
  logic [3:0]  group;
  logic [5:0]  above;
  logic [7:0]  residue_start;
  logic        start_known;
  logic        start_clipped;

  wire reset_n = reset_sync[1];

  // Conversion length
  wire [8:0] last_index = mode_used == 2'b01 ? 9'd124
                        : mode_used == 2'b10 ? 9'd499
                        : 9'd249;

  // Read clock decode
  // Every step of the read is set at the edge that starts its clock, so the
  // decode looks at the index of the clock about to start.
  wire [8:0] next_index  = sample ? 9'd0 : clock_index + 9'd1;
  wire       in_read     = next_index[8:6] == 3'd0;
  wire [5:0] read_clock  = next_index[5:0];
  wire       coarse_set  = in_read && read_clock[5:4] == 2'd0 && read_clock[1:0] == 2'd0;
  wire       coarse_ren  = in_read && read_clock[5:4] == 2'd0 && read_clock[1:0] == 2'd2;
  wire       group_taken = in_read && read_clock[1:0] == 2'd0 && read_clock >= 6'd4
                           && read_clock <= 6'(WINDOW_JUMP);
  wire       window_jump = in_read && read_clock == 6'(WINDOW_JUMP);
  wire       window_step = in_read && read_clock > 6'(WINDOW_JUMP) && read_clock <= 6'(WINDOW_LAST);
  wire       window_ren  = in_read && read_clock >= 6'(WINDOW_FIRST) && read_clock <= 6'(WINDOW_LAST);
  wire       window_sum  = in_read && read_clock >= 6'(WINDOW_FIRST + 2) && read_clock <= 6'(READ_LAST);
  wire       read_rest   = in_read && read_clock == 6'(READ_LAST);
  wire       read_done   = in_read && read_clock == 6'(READ_LAST + 1);

  // Coarse search
  // A trial above the last group is still evaluated, on the last group tap,
  // and taken as low, so that every read makes the same evaluations.
  wire [2:0] step_taken = read_clock[4:2];
  wire [1:0] step_next  = read_clock[3:2];
  wire [3:0] bit_taken  = 4'd8 >> (step_taken - 3'd1);
  wire [3:0] bit_next   = 4'd8 >> step_next;

  wire [3:0] trial_taken = group + bit_taken;
  wire [3:0] group_next  = in_read && read_clock == 6'd0 ? 4'd0
                         : group_taken && res_taken && trial_taken <= 4'(GROUPS) ? trial_taken
                         : group;
  wire [3:0] trial_next  = group_next + bit_next;
  wire [3:0] trial_group = trial_next > 4'(GROUPS) ? 4'(GROUPS) : trial_next;

  // Window
  // The window opens 8 taps below the group found and is clamped to the
  // string's first or last 32 taps. The selects enter it 12 taps early and
  // step one tap a clock, or wait on tap 0 until the walk reaches it, because
  // part of each jump returns slowly through VTH's filter on the string.
  wire [7:0] window_start = group == 4'd0 ? 8'd0
                          : group == 4'(GROUPS) ? 8'(LAST_START)
                          : {group, 4'd0} - 8'd8;
  wire       window_wait  = group == 4'd0 && read_clock <= 6'(WINDOW_FIRST)
                          || group == 4'd1 && read_clock <= 6'(WINDOW_FIRST - 8);
  wire [3:0] entry_group  = group_next <= 4'd1 ? 4'd0
                          : group_next == 4'(GROUPS) ? 4'd10
                          : group_next - 4'd2;
  wire [3:0] entry_fine   = group_next <= 4'd1 ? 4'd0
                          : group_next == 4'(GROUPS) ? 4'd4
                          : 4'd12;
  wire [5:0] above_end    = above + 6'(res_taken);
  wire [7:0] residue_end  = window_start + 8'(above_end);
  wire       end_clipped  = above_end == 6'd0 || above_end == 6'(WINDOW);

  // Reset synchronizer
  // RST_N asserts every register at once but is released through two flops,
  // so that a release near an edge cannot start some registers a clock
  // before the others. The first flop takes RST_N itself as data, which is
  // high whenever it is clocked, to avoid a tie cell in the kit netlist.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], rst_n};

  // MODE synchronizer
  // Not reset, so that it already holds MODE when reset is released. A third
  // flop keeps the previous sample, and a length is taken only when the two
  // agree, so that bits arriving on different edges cannot set a third length.
  always_ff @(posedge clk) begin
    mode_meta   <= mode;
    mode_taken  <= mode_meta;
    mode_before <= mode_taken;
  end

  // RES synchronizer
  // The residue latch can resolve at the very edge that takes RES, so RES
  // enters this one flop and nothing else.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      res_taken <= 1'b0;
    else
      res_taken <= res;

  // Conversion timing
  // Reset parks the sequence in the last clock, so that SAMPLE is high and
  // HOLD tracks INT until the first edge after reset. The length is loaded
  // at that edge and at every later conversion boundary.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      clock_index <= 9'd249;
      sample      <= 1'b1;
      mode_used   <= 2'b00;
    end else begin
      clock_index <= next_index;
      sample      <= !sample && clock_index == last_index - 9'd1;
      if (sample && mode_taken == mode_before)
        mode_used <= mode_taken;
    end

  // Packet count
  // PKT sampled at an edge belongs to the transfer that this edge ends, so
  // the edge that opens the hold still counts for the closing conversion.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count          <= 9'd0;
      count_done     <= 9'd0;
      saturated_done <= 1'b0;
    end else if (sample) begin
      count          <= 9'd0;
      count_done     <= count + 9'(pkt);
      saturated_done <= count + 9'(pkt) == last_index + 9'd1;
    end else begin
      count <= count + 9'(pkt);
    end

  // Residue read
  // RES of a window tap is taken at the next rising edge and summed one
  // clock later, so the sum runs one clock behind REN. Between reads the
  // selects rest on the first coarse tap.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ren        <= 1'b0;
      group      <= 4'd0;
      above      <= 6'd0;
      sel_coarse <= 13'b0_0001_0000_0000;
      sel_fine   <= 16'd1;
    end else begin
      ren   <= coarse_ren || window_ren;
      group <= group_next;

      if (in_read && read_clock == 6'd0)
        above <= 6'd0;
      else if (window_sum)
        above <= above_end;

      if (coarse_set) begin
        sel_coarse <= 13'd1 << trial_group;
        sel_fine   <= 16'd1;
      end else if (window_jump) begin
        sel_coarse <= 13'd1 << entry_group;
        sel_fine   <= 16'd1 << entry_fine;
      end else if (window_step && !window_wait) begin
        sel_fine <= {sel_fine[14:0], sel_fine[15]};
        if (sel_fine[15])
          sel_coarse <= {sel_coarse[11:0], 1'b0};
      end else if (read_rest) begin
        sel_coarse <= 13'b0_0001_0000_0000;
        sel_fine   <= 16'd1;
      end
    end

  // Code
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code          <= '0;
      valid         <= 1'b0;
      ovr           <= 1'b0;
      residue_start <= 8'd0;
      start_known   <= 1'b0;
      start_clipped <= 1'b0;
    end else if (read_done) begin
      code          <= 16'(PACKET) * {7'd0, count_done} + {8'd0, residue_start} - {8'd0, residue_end};
      valid         <= start_known;
      ovr           <= saturated_done || start_clipped || end_clipped;
      residue_start <= residue_end;
      start_known   <= 1'b1;
      start_clipped <= end_clipped;
    end else begin
      valid <= 1'b0;
    end

endmodule
