// Steps hyaxbandpa_model through the operating points of a query file and prints one line for
// each: the output tone, the supply, det_out one time constant after the step and once settled,
// and the comparator's answer at each threshold. Each point starts from no tone with both
// stages off, settled.

`timescale 1ns / 1ps

// Icarus 13 passes only a literal to a string parameter of an instance, so the table path
// comes in as a macro (iverilog -DMODEL_TABLES='"path"'); the query file is a plusarg
`ifndef MODEL_TABLES
`define MODEL_TABLES "model_tables.txt"
`endif

module model_probe;

  localparam real NO_TONE_DBM = -300.0;
  localparam real SETTLE_TAUS = 30.0;

  real pin_dbm = NO_TONE_DBM;
  logic en_drv = 1'b0;
  logic en_pwr = 1'b0;
  real det_trim = 0.0;
  real vth_lo = 0.0;
  real vth_hi = 0.0;
  logic th_sel = 1'b0;
  logic clk = 1'b0;
  real pout_dbm, phase_deg, det_out;
  logic cmp_out;

  hyaxbandpa_model #(.TABLES(`MODEL_TABLES)) dut (
      .pin_dbm(pin_dbm), .en_drv(en_drv), .en_pwr(en_pwr), .det_trim(det_trim),
      .vth_lo(vth_lo), .vth_hi(vth_hi), .th_sel(th_sel), .clk(clk),
      .pout_dbm(pout_dbm), .phase_deg(phase_deg), .det_out(det_out), .cmp_out(cmp_out)
  );

  // 500 MHz
  always #1 clk = ~clk;

  initial begin : run
    int fd, code, number, count;
    string queries, line, keyword, state, extra;
    real pin, trim, low, high, det_tau, det_settled;
    logic cmp_low, cmp_early, cmp_high;

    if (!$value$plusargs("queries=%s", queries)) $fatal(1, "model_probe: no +queries=FILE given");
    fd = $fopen(queries, "r");
    if (fd == 0) $fatal(1, "model_probe: cannot open the query file %s", queries);
    wait (dut.loaded);
    number = 0;
    count = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      keyword = "";
      code = $sscanf(line, "%s", keyword);
      if (code < 1 || keyword.len() == 0 || keyword.substr(0, 0) == "#") continue;
      code = $sscanf(line, "%s %s %f %f %f %f %s", keyword, state, pin, trim, low, high, extra);
      if (keyword != "point" || code != 6 || !(state == "off" || state == "drv" || state == "on"))
        $fatal(1, "model_probe: %s:%0d: expected point off|drv|on pin trim vth_lo vth_hi", queries, number);

      // settled start
      pin_dbm = NO_TONE_DBM;
      en_drv = 1'b0;
      en_pwr = 1'b0;
      det_trim = trim;
      th_sel = 1'b0;
      #(SETTLE_TAUS * dut.tau);

      // step
      vth_lo = low;
      vth_hi = high;
      en_drv = state != "off";
      en_pwr = state == "on";
      pin_dbm = pin;
      #(dut.tau);
      det_tau = dut.det_value($realtime);
      #((SETTLE_TAUS - 1.0) * dut.tau);
      #(0.05);
      det_settled = det_out;

      // one decision at each threshold, and the output just before it is valid
      @(posedge clk);
      #(0.6);
      cmp_low = cmp_out;
      th_sel = 1'b1;
      @(posedge clk);
      #(0.4);
      cmp_early = cmp_out;
      #(0.2);
      cmp_high = cmp_out;

      $display("point %s %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %b %b %b", state, pin, trim, pout_dbm,
               phase_deg, dut.supply_ma, dut.supply_mw, det_tau, det_settled, cmp_low, cmp_early, cmp_high);
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "model_probe: %s holds no point", queries);
    $display("points = %0d", count);
    $finish;
  end

endmodule
