// -----------------------------------------------------------------------------
// controller.sv: packet count, residue read and code arithmetic
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module controller #(
  parameter int CLOCKS  = 250,
  parameter int COARSE  = 13,
  parameter int FINE    = 16,
  parameter int PACKET  = 64
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                pkt,
  input  logic                res,
  output logic                sample,
  output logic                ren,
  output logic [COARSE-1:0]   sel_coarse,
  output logic [FINE-1:0]     sel_fine,
  output logic signed [15:0]  code,
  output logic                valid,
  output logic                ovr
);

  localparam int TAPS = COARSE * FINE;

  logic [1:0]  reset_sync;
  logic        res_taken;
  logic        tally;
  logic [7:0]  clock_index;
  logic [7:0]  count;
  logic [7:0]  count_done;
  logic        saturated_done;
  logic [7:0]  residue;
  logic [7:0]  residue_start;
  logic        start_known;
  logic        start_clipped;

  wire reset_n      = reset_sync[1];
  wire last_clock   = clock_index == 8'(CLOCKS - 1);
  wire ren_last     = ren && clock_index == 8'(TAPS - 1);
  wire read_last    = tally && clock_index == 8'(TAPS);
  wire [7:0] residue_end = residue + 8'(res_taken);
  wire end_clipped  = residue_end == 8'd0 || residue_end == 8'(TAPS);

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
  // HOLD tracks INT until the first edge after reset.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      clock_index <= 8'(CLOCKS - 1);
      sample      <= 1'b1;
    end else begin
      clock_index <= last_clock ? 8'd0 : clock_index + 8'd1;
      sample      <= clock_index == 8'(CLOCKS - 2);
    end

  // Packet count
  // PKT sampled at an edge belongs to the transfer that this edge ends, so
  // the edge that opens the hold still counts for the closing conversion.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count          <= 8'd0;
      count_done     <= 8'd0;
      saturated_done <= 1'b0;
    end else if (last_clock) begin
      count          <= 8'd0;
      count_done     <= count + 8'(pkt);
      saturated_done <= count + 8'(pkt) == 8'(CLOCKS);
    end else begin
      count <= count + 8'(pkt);
    end

  // Residue read
  // Tap t is selected during clock t and compared at its falling edge. RES
  // is taken at the next rising edge and summed one clock later, so the sum
  // runs one clock behind REN and the read ends in clock TAPS. REN is high
  // for exactly TAPS clocks in every read. The selects rest on tap 0.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ren        <= 1'b0;
      tally      <= 1'b0;
      residue    <= 8'd0;
      sel_coarse <= COARSE'(1);
      sel_fine   <= FINE'(1);
    end else begin
      tally <= ren;
      if (tally)
        residue <= residue_end;

      if (last_clock) begin
        ren        <= 1'b1;
        residue    <= 8'd0;
        sel_coarse <= COARSE'(1);
        sel_fine   <= FINE'(1);
      end else if (ren_last) begin
        ren        <= 1'b0;
        sel_coarse <= COARSE'(1);
        sel_fine   <= FINE'(1);
      end else if (ren) begin
        sel_fine <= {sel_fine[FINE-2:0], sel_fine[FINE-1]};
        if (sel_fine[FINE-1])
          sel_coarse <= {sel_coarse[COARSE-2:0], 1'b0};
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
    end else if (read_last) begin
      code          <= 16'(PACKET) * {8'd0, count_done} + {8'd0, residue_start} - {8'd0, residue_end};
      valid         <= start_known;
      ovr           <= saturated_done || start_clipped || end_clipped;
      residue_start <= residue_end;
      start_known   <= 1'b1;
      start_clipped <= end_clipped;
    end else begin
      valid <= 1'b0;
    end

endmodule
