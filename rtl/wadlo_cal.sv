`timescale 1ns/1ps

// Calibration and start-up sequencer of the Wadlo regulator, on VDD_AON at 500 kHz.
// EN low clears it at once, and a two-flop synchroniser releases the reset and enables A1.
// A successive-approximation search then sets A1's trim code from the MSB at three cycles a bit,
// keeping a trial bit when cmp is high, because a higher code raises VOUT. After the search cal
// falls, bleed covers the soft-start arrival, and fast falls as done rises.
module wadlo_cal #(
  parameter int WAIT_CYCLES = 4,   // bias and A1 settling after the synchroniser
  parameter int BIT_CYCLES  = 3,   // code write to decision, two of them in the cmp synchroniser
  parameter int BLEED_EDGE  = 57,  // rising edge after EN that ends the bleed (114 us)
  parameter int RUN_EDGE    = 72   // rising edge after EN that ends fast and raises done (144 us)
) (
  input  logic       clk,
  input  logic       en,
  input  logic       cmp,
  output logic       en_a,
  output logic       cal,
  output logic       fast,
  output logic       bleed,
  output logic       crst,
  output logic [4:0] trim,
  output logic       done
);

  localparam int SYNC_STAGES = 2;
  localparam int COUNT_BITS  = $clog2(RUN_EDGE - SYNC_STAGES + 1);

  // The count starts after the synchroniser, so rising edge n after EN finds n - 3 in it.
  localparam logic [COUNT_BITS-1:0] SEARCH_COUNT = COUNT_BITS'(WAIT_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] BLEED_COUNT  = COUNT_BITS'(BLEED_EDGE - SYNC_STAGES - 1);
  localparam logic [COUNT_BITS-1:0] RUN_COUNT    = COUNT_BITS'(RUN_EDGE - SYNC_STAGES - 1);

  logic [SYNC_STAGES-1:0] enable_sync;
  logic                   reset_n;
  logic [1:0]             cmp_sync;
  logic [COUNT_BITS-1:0]  count;
  logic [BIT_CYCLES-1:0]  written;
  logic                   written_late;
  logic [4:0]             trial;
  logic                   decide;
  logic                   last;

  // reset release
  always_ff @(posedge clk or negedge en) begin
    if (!en) enable_sync <= '0;
    else     enable_sync <= {enable_sync[SYNC_STAGES-2:0], 1'b1};
  end

  assign reset_n = enable_sync[SYNC_STAGES-1];
  assign en_a    = reset_n;

  // comparator synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) cmp_sync <= '0;
    else          cmp_sync <= {cmp_sync[0], cmp};
  end

  // cycle count, held in run mode
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)   count <= '0;
    else if (!done) count <= count + 1'b1;
  end

  // The trial bit is the lowest set bit of trim, because every bit below it is still clear.
  assign trial  = trim & ~(trim - 1'b1);
  assign decide = written[BIT_CYCLES-1];
  assign last   = trim[0];

  // search
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim    <= 5'b10000;
      written <= '0;
    end else begin
      written <= {written[BIT_CYCLES-2:0], (count == SEARCH_COUNT) || (decide && !last)};
      if (decide) trim <= (trim & ~(trial & {5{~cmp_sync[1]}})) | (trial >> 1);
    end
  end

  // crst from the writing edge to the next falling edge
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) written_late <= 1'b0;
    else          written_late <= written[0];
  end

  assign crst = written[0] & ~written_late;

  // sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cal   <= 1'b1;
      bleed <= 1'b0;
      done  <= 1'b0;
    end else begin
      if (decide && last) begin
        cal   <= 1'b0;
        bleed <= 1'b1;
      end
      if (count == BLEED_COUNT) bleed <= 1'b0;
      if (count == RUN_COUNT)   done  <= 1'b1;
    end
  end

  assign fast = ~done;

endmodule
