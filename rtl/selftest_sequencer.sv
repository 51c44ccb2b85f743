// Self-test sequencer for hyaxbandpa. Outside test mode both stage enables follow tx_on
// through a plain mux, so the amplifier works without a clock. In test mode a start edge
// lowers both enables for one cycle, then brings up the driver and the power stage eight
// cycles apart, compares the detector against vth_lo and then vth_hi after eight cycles
// each, and reports pass when the output lies between them; the enables stay on after done.

`timescale 1ns / 1ps

module selftest_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test_mode,
    input  logic tx_on,
    input  logic start,
    input  logic cmp_out,
    output logic en_drv,
    output logic en_pwr,
    output logic th_sel,
    output logic pass,
    output logic fail,
    output logic done
);

  localparam int unsigned DWELL = 8;

  typedef enum logic [2:0] {
    IDLE,
    LOWER,
    DRIVER,
    POWER,
    LOW_DWELL,
    LOW_SAMPLE,
    HIGH_DWELL,
    HIGH_SAMPLE
  } state_t;

  state_t state;
  logic [3:0] count;
  logic start_q;
  logic cmp_sync;
  logic above_low;
  logic drv_on, pwr_on, high_sel;

  // test_mode low clears the sequence at once, so that a stopped clock can never
  // leave the enables on when test mode returns
  logic clear_n;
  assign clear_n = rst_n & test_mode;

  wire start_edge = start & ~start_q;

  // first synchronizer stage; the decision itself is stored by the sample states
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_q  <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      start_q  <= start;
      cmp_sync <= cmp_out;
    end

  // sequence
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state     <= IDLE;
      count     <= '0;
      above_low <= 1'b0;
      drv_on    <= 1'b0;
      pwr_on    <= 1'b0;
      high_sel  <= 1'b0;
    end else if (start_edge) begin
      state     <= LOWER;
      count     <= '0;
      above_low <= 1'b0;
      drv_on    <= 1'b0;
      pwr_on    <= 1'b0;
      high_sel  <= 1'b0;
    end else begin
      count <= count + 1'b1;
      case (state)
        LOWER: begin
          state  <= DRIVER;
          count  <= '0;
          drv_on <= 1'b1;
        end
        DRIVER:
          if (count == DWELL - 1) begin
            state  <= POWER;
            count  <= '0;
            pwr_on <= 1'b1;
          end
        POWER:
          if (count == DWELL - 1) begin
            state    <= LOW_DWELL;
            count    <= '0;
            high_sel <= 1'b0;
          end
        LOW_DWELL:
          if (count == DWELL - 1) begin
            state <= LOW_SAMPLE;
            count <= '0;
          end
        // the decision made on the edge that ended the dwell reaches cmp_sync one edge
        // later and is stored on the second
        LOW_SAMPLE:
          if (count == 1) begin
            state     <= HIGH_DWELL;
            count     <= '0;
            above_low <= cmp_sync;
            high_sel  <= 1'b1;
          end
        HIGH_DWELL:
          if (count == DWELL - 1) begin
            state <= HIGH_SAMPLE;
            count <= '0;
          end
        HIGH_SAMPLE:
          if (count == 1) begin
            state    <= IDLE;
            count    <= '0;
            high_sel <= 1'b0;
          end
        default: count <= '0;
      endcase
    end

  // results hold through test_mode falling, until the next start or reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pass <= 1'b0;
      fail <= 1'b0;
      done <= 1'b0;
    end else if (test_mode && start_edge) begin
      pass <= 1'b0;
      fail <= 1'b0;
      done <= 1'b0;
    end else if (test_mode && state == HIGH_SAMPLE && count == 1) begin
      pass <= above_low & ~cmp_sync;
      fail <= ~(above_low & ~cmp_sync);
      done <= 1'b1;
    end

  // outputs
  assign en_drv = test_mode ? drv_on : tx_on;
  assign en_pwr = test_mode ? pwr_on : tx_on;
  assign th_sel = test_mode & high_sel;

endmodule
