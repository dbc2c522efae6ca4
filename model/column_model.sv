`timescale 1ns/1ps

module column_model (
  input logic clk,
  input logic ren,
  input logic we,
  input logic wd,
  input logic range_b,
  input logic [3:0] addr,
  output logic dout,
  output logic uflag
);
  localparam int COUNT = 66;
  real values [0:COUNT-1];
  bit found [0:COUNT-1];
  logic loaded = 1'b0;

  // bridges on bl and sl, open unless set by set_bridges
  real bridge_bl_vdd = 0.0;
  real bridge_bl_vss = 0.0;
  real bridge_sl_vdd = 0.0;
  real bridge_sl_vss = 0.0;
  real bridge_bl_sl = 0.0;
  real sl_pulldown = 0.0;

  string names [0:COUNT-1] = '{"vdd", "v_lo", "v_hi", "v_pre", "r_load", "offset_lo", "offset_hi", "delay_lo", "delay_hi",
    "cclk_delay", "dclk_delay", "rst_delay", "pre_end_delay", "ren_pre_end_delay",
    "bl_zero_a", "bl_slope_a", "series_a", "ratio_low_a", "leg_offset_low_a", "ratio_high_a", "leg_offset_high_a",
    "clamp_fast_rise_a", "clamp_slow_rise_a", "clamp_weight_rise_a", "clamp_fast_fall_a", "clamp_slow_fall_a", "clamp_weight_fall_a",
    "mirror_fast_rise_a", "mirror_slow_rise_a", "mirror_weight_rise_a", "mirror_fast_fall_a", "mirror_slow_fall_a", "mirror_weight_fall_a",
    "load_tau_a", "load_preset_share_a", "load_preset_base_a",
    "cell_excess_rise_a", "cell_settle_rise_a", "cell_excess_fall_a", "cell_settle_fall_a",
    "bl_zero_b", "bl_slope_b", "series_b", "ratio_low_b", "leg_offset_low_b", "ratio_high_b", "leg_offset_high_b",
    "clamp_fast_rise_b", "clamp_slow_rise_b", "clamp_weight_rise_b", "clamp_fast_fall_b", "clamp_slow_fall_b", "clamp_weight_fall_b",
    "mirror_fast_rise_b", "mirror_slow_rise_b", "mirror_weight_rise_b", "mirror_fast_fall_b", "mirror_slow_fall_b", "mirror_weight_fall_b",
    "load_tau_b", "load_preset_share_b", "load_preset_base_b",
    "cell_excess_rise_b", "cell_settle_rise_b", "cell_excess_fall_b", "cell_settle_fall_b"};

  // parameter file: one "name value" a line, # starts a comment line
  initial begin
    string path;
    string line;
    string name;
    string extra;
    real value;
    int file;
    int count;
    int index;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "column_model: no +model_params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "column_model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      extra = "";
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2) $fatal(1, "column_model: %s: garbled line: %s", path, line);
      index = lookup(name);
      if (index < 0) $fatal(1, "column_model: %s: unknown name %s", path, name);
      values[index] = value;
      found[index] = 1'b1;
    end
    $fclose(file);
    for (int k = 0; k < COUNT; k++) if (!found[k]) $fatal(1, "column_model: %s has no %s", path, names[k]);
    loaded = 1'b1;
    apply_common();
    apply();
  end

  function automatic int lookup(input string name);
    for (int k = 0; k < COUNT; k++) if (names[k] == name) return k;
    return -1;
  endfunction

  function automatic real get(input string name);
    return values[lookup(name)];
  endfunction

  task automatic set_cell(input int row, input real ohms);
    cells.set_cell(row, ohms);
  endtask

  task automatic set_bridges(input real bl_vdd, input real bl_vss, input real sl_vdd, input real sl_vss, input real bl_sl);
    bridge_bl_vdd = bl_vdd;
    bridge_bl_vss = bl_vss;
    bridge_sl_vdd = sl_vdd;
    bridge_sl_vss = sl_vss;
    bridge_bl_sl = bl_sl;
  endtask

  // the sl driver's pull-down resistance in a read, which the sl bridges work against
  task automatic set_sl_pulldown(input real ohms);
    sl_pulldown = ohms;
  endtask

  function automatic real pick(input string name);
    return get({name, range_b ? "_b" : "_a"});
  endfunction

  // parameters of the selected range, in the model's units (ns for times)
  real bl_zero, bl_slope, series;
  real clamp_fast_rise, clamp_slow_rise, clamp_weight_rise, clamp_fast_fall, clamp_slow_fall, clamp_weight_fall;
  real ratio_low, offset_low, ratio_high, offset_high;
  real mirror_fast_rise, mirror_slow_rise, mirror_weight_rise, mirror_fast_fall, mirror_slow_fall, mirror_weight_fall;
  real load_tau, preset_base, preset_share;
  real excess_rise, settle_rise, excess_fall, settle_fall;
  real v_lo_measured, v_hi_measured, r_load, vdd;
  real offset_lo, offset_hi, delay_lo, delay_hi;
  real cclk_delay, dclk_delay, rst_delay, pre_end_delay, ren_pre_end_delay;
  real series_total;

  always @(range_b) if (loaded) apply();

  task automatic apply;
    begin
      bl_zero = pick("bl_zero");
      bl_slope = pick("bl_slope");
      series = pick("series");
      clamp_fast_rise = pick("clamp_fast_rise") * 1e9;
      clamp_slow_rise = pick("clamp_slow_rise") * 1e9;
      clamp_weight_rise = pick("clamp_weight_rise");
      clamp_fast_fall = pick("clamp_fast_fall") * 1e9;
      clamp_slow_fall = pick("clamp_slow_fall") * 1e9;
      clamp_weight_fall = pick("clamp_weight_fall");
      ratio_low = pick("ratio_low");
      offset_low = pick("leg_offset_low");
      ratio_high = pick("ratio_high");
      offset_high = pick("leg_offset_high");
      mirror_fast_rise = pick("mirror_fast_rise") * 1e9;
      mirror_slow_rise = pick("mirror_slow_rise") * 1e9;
      mirror_weight_rise = pick("mirror_weight_rise");
      mirror_fast_fall = pick("mirror_fast_fall") * 1e9;
      mirror_slow_fall = pick("mirror_slow_fall") * 1e9;
      mirror_weight_fall = pick("mirror_weight_fall");
      load_tau = pick("load_tau") * 1e9;
      preset_base = pick("load_preset_base");
      preset_share = pick("load_preset_share");
      excess_rise = pick("cell_excess_rise");
      settle_rise = pick("cell_settle_rise") * 1e9;
      excess_fall = pick("cell_excess_fall");
      settle_fall = pick("cell_settle_fall") * 1e9;
    end
  endtask

  task automatic apply_common;
    v_lo_measured = get("v_lo");
    v_hi_measured = get("v_hi");
    r_load = get("r_load");
    vdd = get("vdd");
    offset_lo = get("offset_lo");
    offset_hi = get("offset_hi");
    delay_lo = get("delay_lo") * 1e9;
    delay_hi = get("delay_hi") * 1e9;
    cclk_delay = get("cclk_delay") * 1e9;
    dclk_delay = get("dclk_delay") * 1e9;
    rst_delay = get("rst_delay") * 1e9;
    pre_end_delay = get("pre_end_delay") * 1e9;
    ren_pre_end_delay = get("ren_pre_end_delay") * 1e9;
  endtask

  always @* series_total = series;

  real r_selected, i_cell, i_follower, v_bl, i_leg, v_load, v_lo, v_hi;
  logic read_on;
  logic cclk = 1'b0;
  logic dclk = 1'b0;
  logic preset = 1'b0;
  logic lo, hi;

  always @* read_on = ren && !we;

  cell_array cells (.we(we), .wd(wd), .range_b(range_b), .addr(addr), .r_selected(r_selected));

  clamp bitline (.enable(read_on), .r_cell(r_selected), .bl_zero(bl_zero), .bl_slope(bl_slope), .series(series_total),
    .fast_rise(clamp_fast_rise), .slow_rise(clamp_slow_rise), .weight_rise(clamp_weight_rise),
    .fast_fall(clamp_fast_fall), .slow_fall(clamp_slow_fall), .weight_fall(clamp_weight_fall),
    .bridge_bl_vdd(bridge_bl_vdd), .bridge_bl_vss(bridge_bl_vss), .bridge_bl_sl(bridge_bl_sl),
    .bridge_sl_vdd(bridge_sl_vdd), .bridge_sl_vss(bridge_sl_vss), .sl_pulldown(sl_pulldown),
    .vdd(vdd), .i_cell(i_cell), .i_follower(i_follower), .v_bl(v_bl));

  mirror legs (.i_in(i_follower), .v_load(v_load), .v_lo(v_lo), .v_hi(v_hi), .ratio_low(ratio_low),
    .offset_low(offset_low), .ratio_high(ratio_high), .offset_high(offset_high),
    .fast_rise(mirror_fast_rise), .slow_rise(mirror_slow_rise), .weight_rise(mirror_weight_rise),
    .fast_fall(mirror_fast_fall), .slow_fall(mirror_slow_fall), .weight_fall(mirror_weight_fall), .i_leg(i_leg));

  load node (.i_leg(i_leg), .r_load(r_load), .tau(load_tau), .preset_base(preset_base), .preset_share(preset_share),
    .preset(preset), .v_load(v_load));

  refstring string_taps (.v_lo_measured(v_lo_measured), .v_hi_measured(v_hi_measured), .v_lo(v_lo), .v_hi(v_hi));

  comparator window (.clk(cclk), .v_load(v_load), .v_lo(v_lo), .v_hi(v_hi), .offset_lo(offset_lo), .offset_hi(offset_hi),
    .delay_lo(delay_lo), .delay_hi(delay_hi), .lo(lo), .hi(hi));

  // read current as the transistors measure it in the cell: bl leaves its static level at each row change and
  // returns exponentially, so the current starts a share `excess` away from i_cell (over it after a larger
  // current, under it after a smaller one)
  real changed_at = 0.0;
  real previous_ohms = 0.0;
  logic settling_fall = 1'b0;

  always @(r_selected or read_on) begin
    settling_fall = read_on && previous_ohms > 0.0 && r_selected > previous_ohms;
    changed_at = $realtime;
    previous_ohms = read_on ? r_selected : 0.0;
  end

  function automatic real read_current;
    real excess, settle;
    excess = settling_fall ? excess_fall : excess_rise;
    settle = settling_fall ? settle_fall : settle_rise;
    if (settle <= 0.0) return i_cell;
    return i_cell * (1.0 + excess * $exp(-($realtime - changed_at) / settle));
  endfunction

  // clockgen: every rising clk edge while ren is high decides, registers, empties and presets the load
  always @(posedge clk) if (ren) begin
    cclk <= #(cclk_delay) 1'b1;
    cclk <= #(cclk_delay + 2.0) 1'b0;
    dclk <= #(dclk_delay) 1'b1;
    dclk <= #(dclk_delay + 2.0) 1'b0;
    preset <= #(rst_delay) 1'b1;
    preset <= #(pre_end_delay) 1'b0;
  end

  // ren gives the first preset
  always @(posedge ren) begin
    preset <= 1'b1;
    preset <= #(ren_pre_end_delay) 1'b0;
  end

  initial begin
    dout = 1'b0;
    uflag = 1'b0;
  end

  always @(posedge dclk) begin
    dout <= hi;
    uflag <= lo && !hi;
  end
endmodule
