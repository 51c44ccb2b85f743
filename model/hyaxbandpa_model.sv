// Real-number model of hyaxbandpa for chip simulations at 10 GHz. The output tone is the input
// tone times the complex gain of the enable state, taken from AM/AM and AM/PM tables by linear
// interpolation in input power and held flat beyond their ends. The detector settles first-order
// toward its zero level plus the trimmed square-law step of the output power, clipped at its
// ceiling, and the comparator checks a quarter of it against the selected threshold on each
// rising clk edge. The table file's own header describes its format.

`timescale 1ns / 1ps

module hyaxbandpa_model #(
    parameter string TABLES = "model_tables.txt"
) (
    input  real  pin_dbm,
    input  logic en_drv,
    input  logic en_pwr,
    input  real  det_trim,
    input  real  vth_lo,
    input  real  vth_hi,
    input  logic th_sel,
    input  logic clk,
    output real  pout_dbm,
    output real  phase_deg,
    output real  det_out,
    output logic cmp_out
);

  localparam real NO_TONE_DBM = -200.0;
  localparam real DIVIDER = 4.0;
  localparam real CMP_DELAY = 0.5;
  // det_out is refreshed on this grid; the comparator evaluates the exact settling curve
  localparam real REFRESH = 0.01;
  localparam int MAX_POINTS = 256;

  localparam int OFF = 0;
  localparam int DRV = 1;
  localparam int ON = 2;

  // tables
  real table_pin[3][MAX_POINTS];
  real table_gain[3][MAX_POINTS];
  real table_phase[3][MAX_POINTS];
  real table_supply[3][MAX_POINTS];
  int points[3];
  real trim_v[MAX_POINTS];
  real trim_zero[MAX_POINTS];
  real trim_v0[MAX_POINTS];
  int trims;
  real vdd, p0_dbm, ceiling, tau;
  // det_trim that the tester's one-point trim chose, for benches that set the pin as a tester would
  real trimmed;
  bit loaded;

  // supply drawn in the present state, for power budgets of a chip simulation
  real supply_ma, supply_mw;

  // detector state: settling from det_from at t_from toward det_target, from the first evaluation on
  real det_from, det_target;
  real t_from = -1.0;
  bit pwr_alone_warned;

  // table file

  function automatic int state_index(string name);
    if (name == "off") return OFF;
    if (name == "drv") return DRV;
    if (name == "on") return ON;
    return -1;
  endfunction

  initial begin : load
    int fd, code, number, state;
    string line, keyword, name, extra;
    real a, b, c, d;
    bit seen_vdd, seen_p0, seen_ceiling, seen_tau, seen_trimmed;

    points = '{0, 0, 0};
    trims = 0;
    fd = $fopen(TABLES, "r");
    if (fd == 0) $fatal(1, "hyaxbandpa_model: cannot open the table file %s", TABLES);
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      keyword = "";
      code = $sscanf(line, "%s", keyword);
      if (code < 1 || keyword.len() == 0 || keyword.substr(0, 0) == "#") continue;

      if (keyword == "gain") begin
        code = $sscanf(line, "%s %s %f %f %f %f %s", keyword, name, a, b, c, d, extra);
        state = state_index(name);
        if (code != 6 || state < 0)
          $fatal(1, "hyaxbandpa_model: %s:%0d: expected gain off|drv|on pin gain phase supply", TABLES, number);
        if (points[state] == MAX_POINTS) $fatal(1, "hyaxbandpa_model: %s:%0d: too many points", TABLES, number);
        if (points[state] > 0 && a <= table_pin[state][points[state]-1])
          $fatal(1, "hyaxbandpa_model: %s:%0d: input power must rise within a state", TABLES, number);
        table_pin[state][points[state]] = a;
        table_gain[state][points[state]] = b;
        table_phase[state][points[state]] = c;
        table_supply[state][points[state]] = d;
        points[state]++;
      end else if (keyword == "trim") begin
        code = $sscanf(line, "%s %f %f %f %s", keyword, a, b, c, extra);
        if (code != 4 || !(c > 0.0))
          $fatal(1, "hyaxbandpa_model: %s:%0d: expected trim det_trim zero v0, v0 positive", TABLES, number);
        if (trims == MAX_POINTS) $fatal(1, "hyaxbandpa_model: %s:%0d: too many trim points", TABLES, number);
        if (trims > 0 && a <= trim_v[trims-1])
          $fatal(1, "hyaxbandpa_model: %s:%0d: det_trim must rise", TABLES, number);
        trim_v[trims] = a;
        trim_zero[trims] = b;
        trim_v0[trims] = c;
        trims++;
      end else begin
        code = $sscanf(line, "%s %f %s", keyword, a, extra);
        if (code != 2) $fatal(1, "hyaxbandpa_model: %s:%0d: expected a keyword and one value", TABLES, number);
        if (keyword == "vdd") begin
          if (seen_vdd) $fatal(1, "hyaxbandpa_model: %s: vdd given twice", TABLES);
          vdd = a;
          seen_vdd = 1;
        end else if (keyword == "p0") begin
          if (seen_p0) $fatal(1, "hyaxbandpa_model: %s: p0 given twice", TABLES);
          p0_dbm = a;
          seen_p0 = 1;
        end else if (keyword == "ceiling") begin
          if (seen_ceiling) $fatal(1, "hyaxbandpa_model: %s: ceiling given twice", TABLES);
          ceiling = a;
          seen_ceiling = 1;
        end else if (keyword == "tau") begin
          if (seen_tau) $fatal(1, "hyaxbandpa_model: %s: tau given twice", TABLES);
          tau = a;
          seen_tau = 1;
        end else if (keyword == "trimmed") begin
          if (seen_trimmed) $fatal(1, "hyaxbandpa_model: %s: trimmed given twice", TABLES);
          trimmed = a;
          seen_trimmed = 1;
        end else begin
          $fatal(1, "hyaxbandpa_model: %s:%0d: unknown record %s", TABLES, number, keyword);
        end
      end
    end
    $fclose(fd);

    if (!(seen_vdd && seen_p0 && seen_ceiling && seen_tau && seen_trimmed))
      $fatal(1, "hyaxbandpa_model: %s lacks one of vdd, p0, ceiling, tau, trimmed", TABLES);
    if (!(tau > 0.0) || !(vdd > 0.0)) $fatal(1, "hyaxbandpa_model: %s: tau and vdd must be positive", TABLES);
    if (points[OFF] == 0 || points[DRV] == 0 || points[ON] == 0 || trims == 0)
      $fatal(1, "hyaxbandpa_model: %s needs gain records for off, drv and on, and a trim record", TABLES);
    loaded = 1;
  end

  // interpolation, flat beyond the ends

  function automatic real gain_column(int state, int column, real pin);
    int k;
    real x0, x1, y0, y1;
    if (pin <= table_pin[state][0]) k = 0;
    else if (pin >= table_pin[state][points[state]-1]) k = points[state] - 1;
    else k = -1;
    if (k >= 0) begin
      case (column)
        0: return table_gain[state][k];
        1: return table_phase[state][k];
        default: return table_supply[state][k];
      endcase
    end
    for (k = 1; table_pin[state][k] < pin; k++);
    x0 = table_pin[state][k-1];
    x1 = table_pin[state][k];
    case (column)
      0: begin y0 = table_gain[state][k-1]; y1 = table_gain[state][k]; end
      1: begin y0 = table_phase[state][k-1]; y1 = table_phase[state][k]; end
      default: begin y0 = table_supply[state][k-1]; y1 = table_supply[state][k]; end
    endcase
    return y0 + (y1 - y0) * (pin - x0) / (x1 - x0);
  endfunction

  function automatic real trim_column(int column, real trim);
    int k;
    real y0, y1;
    if (trim <= trim_v[0]) k = 0;
    else if (trim >= trim_v[trims-1]) k = trims - 1;
    else k = -1;
    if (k >= 0) return column == 0 ? trim_zero[k] : trim_v0[k];
    for (k = 1; trim_v[k] < trim; k++);
    y0 = column == 0 ? trim_zero[k-1] : trim_v0[k-1];
    y1 = column == 0 ? trim_zero[k] : trim_v0[k];
    return y0 + (y1 - y0) * (trim - trim_v[k-1]) / (trim_v[k] - trim_v[k-1]);
  endfunction

  // detector

  function automatic real det_value(real now);
    return det_target + (det_from - det_target) * $exp(-(now - t_from) / tau);
  endfunction

  function automatic real det_static(real power_dbm, real trim);
    real level;
    level = trim_column(0, trim);
    if (power_dbm > NO_TONE_DBM) level += trim_column(1, trim) * 10.0 ** ((power_dbm - p0_dbm) / 10.0);
    return level < ceiling ? level : ceiling;
  endfunction

  // gain state and output tone

  function automatic int present_state();
    if (en_drv === 1'b1 && en_pwr === 1'b1) return ON;
    if (en_drv === 1'b1) return DRV;
    // the power stage alone is not characterized; only its leakage path is
    if (en_pwr === 1'b1 && !pwr_alone_warned) begin
      $warning("hyaxbandpa_model: en_pwr without en_drv is not characterized, the both-off table is used");
      pwr_alone_warned = 1;
    end
    return OFF;
  endfunction

  always @(pin_dbm, en_drv, en_pwr, det_trim, loaded) begin : output_tone
    int state;
    real now, target;
    if (loaded) begin
      state = present_state();
      if (pin_dbm <= NO_TONE_DBM) begin
        pout_dbm = NO_TONE_DBM;
        phase_deg = 0.0;
      end else begin
        pout_dbm = pin_dbm + gain_column(state, 0, pin_dbm);
        phase_deg = gain_column(state, 1, pin_dbm);
      end
      supply_ma = gain_column(state, 2, pin_dbm);
      supply_mw = vdd * supply_ma;

      now = $realtime;
      target = det_static(pout_dbm, det_trim);
      // the first evaluation starts the detector settled, as from an operating point
      if (t_from < 0.0) det_from = target;
      else det_from = det_value(now);
      t_from = now;
      det_target = target;
      det_out = det_from;
    end
  end

  initial cmp_out = 1'b0;

  always begin
    #(REFRESH);
    if (loaded && t_from >= 0.0) det_out = det_value($realtime);
  end

  // comparator

  always @(posedge clk) begin : compare
    real half;
    if (loaded && t_from >= 0.0) begin
      half = det_value($realtime) / DIVIDER;
      if (th_sel === 1'b1) cmp_out <= #(CMP_DELAY) half > vth_hi;
      else if (th_sel === 1'b0) cmp_out <= #(CMP_DELAY) half > vth_lo;
      else cmp_out <= #(CMP_DELAY) 1'bx;
    end
  end

endmodule
