`timescale 1ns/1ps

// Real-number model of quatiq. Every coefficient is read from PARAMS, which the
// model bench (measure/model_bench.py) writes from block simulations at one
// corner: "name value" lines, in seconds and volts, and lines starting with #.
module quatiq_model #(
  parameter        PARAMS = "quatiq_model.params",
  parameter int    SEED   = 1
) (
  input  real        vin,
  input  logic       clk,
  input  logic [4:0] trim,
  input  real        vddh,
  input  real        vdd,
  input  real        temp,
  output logic [3:0] d
);

  localparam int  LEVELS      = 15;
  localparam int  CODES       = 32;
  localparam int  HISTORY     = 2048;
  localparam real TNOM        = 27.0;
  localparam real SLOPE_FLOOR = 1.0e3;
  localparam real DELAY_MAX   = 3.0e-9;

  // regulator: VQ = vq_code[code] + vq_vddh (VDDH - vddh_nom) + vq_temp1 dT + vq_temp2 dT^2
  real vq_code [CODES];
  real vddh_nom, vq_vddh, vq_temp1, vq_temp2;

  // rail step response: share1 exp(-t/tau1) + (1 - share1) exp(-t/tau2) of each code step
  real rail_tau1, rail_tau2, rail_share1;

  // level k: trip + vq1 dVQ + vq2 dVQ^2 + temp1 dT + temp2 dT^2 about the rail rail_nom
  real rail_nom;
  real trip [1:LEVELS];
  real trip_vq1 [1:LEVELS];
  real trip_vq2 [1:LEVELS];
  real trip_temp1 [1:LEVELS];
  real trip_temp2 [1:LEVELS];

  // gain from VIN to the level's output at its trip, which divides the latch offset
  real gain [1:LEVELS];

  // delay = base + slope term / sqrt(input slope), rising and falling input
  real rise_base [1:LEVELS];
  real rise_slope [1:LEVELS];
  real fall_base [1:LEVELS];
  real fall_slope [1:LEVELS];

  // latch offset at the level's output, linear in VDD, and the latch's aperture:
  // it decides on its input as it stands that long after the clock edge
  real vdd_nom, offset_nom, offset_vdd, aperture;

  // input-referred noise of each level, rms; an estimate from .noise
  real noise [1:LEVELS];

  // parameter file: "name value" lines, a level's or a code's index after the last underscore
  function automatic int index_of(input string name);
    int cut;
    string digits;
    cut = -1;
    for (int n = 0; n < name.len(); n++)
      if (name[n] == "_") cut = n;
    if (cut < 0 || cut == name.len() - 1) return -1;
    for (int n = cut + 1; n < name.len(); n++)
      if (name[n] < "0" || name[n] > "9") return -1;
    digits = name.substr(cut + 1, name.len() - 1);
    return digits.atoi();
  endfunction

  function automatic void set_parameter(input string name, input real value);
    int index;
    string stem, suffix;
    index = index_of(name);
    if (index < 0) begin
      if (name == "vddh_nom") vddh_nom = value;
      else if (name == "vq_vddh") vq_vddh = value;
      else if (name == "vq_temp1") vq_temp1 = value;
      else if (name == "vq_temp2") vq_temp2 = value;
      else if (name == "rail_tau1") rail_tau1 = value;
      else if (name == "rail_tau2") rail_tau2 = value;
      else if (name == "rail_share1") rail_share1 = value;
      else if (name == "rail_nom") rail_nom = value;
      else if (name == "vdd_nom") vdd_nom = value;
      else if (name == "offset_nom") offset_nom = value;
      else if (name == "offset_vdd") offset_vdd = value;
      else if (name == "aperture") aperture = value;
      else $fatal(1, "quatiq_model: unknown parameter %s", name);
      return;
    end
    suffix = $sformatf("_%0d", index);
    stem = name.substr(0, name.len() - suffix.len() - 1);
    if (stem == "vq_code") begin
      if (index >= CODES) $fatal(1, "quatiq_model: %s out of range", name);
      vq_code[index] = value;
      return;
    end
    if (index < 1 || index > LEVELS) $fatal(1, "quatiq_model: %s out of range", name);
    if (stem == "trip") trip[index] = value;
    else if (stem == "trip_vq1") trip_vq1[index] = value;
    else if (stem == "trip_vq2") trip_vq2[index] = value;
    else if (stem == "trip_temp1") trip_temp1[index] = value;
    else if (stem == "trip_temp2") trip_temp2[index] = value;
    else if (stem == "gain") gain[index] = value;
    else if (stem == "rise_base") rise_base[index] = value;
    else if (stem == "rise_slope") rise_slope[index] = value;
    else if (stem == "fall_base") fall_base[index] = value;
    else if (stem == "fall_slope") fall_slope[index] = value;
    else if (stem == "noise") noise[index] = value;
    else $fatal(1, "quatiq_model: unknown parameter %s", name);
  endfunction

  int read_count;

  initial begin
    int file, found;
    string line, name;
    real value;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "quatiq_model: cannot open %s", PARAMS);
    read_count = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2) $fatal(1, "quatiq_model: unreadable line in %s: %s", PARAMS, line);
      set_parameter(name, value);
      read_count++;
    end
    $fclose(file);
    // 32 rail codes, 12 scalars and 11 coefficients of each level
    if (read_count != CODES + 12 + 11 * LEVELS)
      $fatal(1, "quatiq_model: %0d values in %s, expected %0d", read_count, PARAMS, CODES + 12 + 11 * LEVELS);
  end

  // rail

  function automatic real rail_static(input int code);
    real warm;
    warm = temp - TNOM;
    return vq_code[code] + vq_vddh * (vddh - vddh_nom) + vq_temp1 * warm + vq_temp2 * warm * warm;
  endfunction

  // The rail starts settled on the code that the pins carry at time zero. A
  // later step leaves its departure to decay with the rail's two time constants.
  int  rail_code = 0;
  real rail_tail1 = 0.0;
  real rail_tail2 = 0.0;
  real rail_time = 0.0;

  function automatic real seconds();
    return $realtime * 1.0e-9;
  endfunction

  function automatic real rail(input real now);
    real age;
    age = now - rail_time;
    return rail_static(rail_code) + rail_tail1 * $exp(-age / rail_tau1) + rail_tail2 * $exp(-age / rail_tau2);
  endfunction

  always @(trim) begin
    real now, age, step;
    now = seconds();
    if (!$isunknown(trim) && now == 0.0) begin
      rail_code = int'(trim);
    end else if (!$isunknown(trim) && int'(trim) != rail_code) begin
      age = now - rail_time;
      step = rail_static(rail_code) - rail_static(int'(trim));
      rail_tail1 = rail_tail1 * $exp(-age / rail_tau1) + rail_share1 * step;
      rail_tail2 = rail_tail2 * $exp(-age / rail_tau2) + (1.0 - rail_share1) * step;
      rail_time = now;
      rail_code = int'(trim);
    end
  end

  // input history, piecewise linear between changes

  real history_time [HISTORY];
  real history_value [HISTORY];
  int  newest = -1;
  int  stored = 0;

  always @(vin) begin
    newest = (newest + 1) % HISTORY;
    history_time[newest] = seconds();
    history_value[newest] = vin;
    if (stored < HISTORY) stored++;
  end

  // levels

  function automatic real level_trip(input int k, input real rail_now);
    real lift, warm;
    lift = rail_now - rail_nom;
    warm = temp - TNOM;
    return trip[k] + trip_vq1[k] * lift + trip_vq2[k] * lift * lift
         + trip_temp1[k] * warm + trip_temp2[k] * warm * warm
         + (offset_nom + offset_vdd * (vdd - vdd_nom)) / gain[k];
  endfunction

  // A level's output follows each crossing of its trip after a delay that
  // grows as the overdrive builds more slowly (crossing slope s):
  // base + slope_term / sqrt(s). A crossing undone before its delay ends is
  // never seen, as when a sine turns just past a trip.
  function automatic real crossing_delay(input int k, input real slope);
    real delay;
    if (slope >= 0.0)
      delay = rise_base[k] + rise_slope[k] / $sqrt(slope > SLOPE_FLOOR ? slope : SLOPE_FLOOR);
    else
      delay = fall_base[k] + fall_slope[k] / $sqrt(-slope > SLOPE_FLOOR ? -slope : SLOPE_FLOOR);
    return delay < DELAY_MAX ? delay : DELAY_MAX;
  endfunction

  // level output as the latch takes it at the edge at time now, against
  // threshold: the input's side after the latest crossing in effect by the
  // end of the aperture, looking back DELAY_MAX at most
  function automatic logic level_state(input int k, input real threshold, input real now);
    int  later, earlier, found;
    real crossing_time [2];
    real crossing_slope [2];
    real slope;
    logic after_latest;
    if (stored == 0) return vin > threshold;
    found = 0;
    later = newest;
    for (int n = 1; n < stored && found < 2; n++) begin
      earlier = (later + HISTORY - 1) % HISTORY;
      if (history_time[later] < now - DELAY_MAX) break;
      if ((history_value[earlier] > threshold) != (history_value[later] > threshold)) begin
        slope = (history_value[later] - history_value[earlier]) / (history_time[later] - history_time[earlier]);
        crossing_time[found] = history_time[earlier] + (threshold - history_value[earlier]) / slope;
        crossing_slope[found] = slope;
        found++;
      end
      later = earlier;
    end
    after_latest = history_value[newest] > threshold;
    if (found == 0) return after_latest;
    if (crossing_time[0] + crossing_delay(k, crossing_slope[0]) <= now + aperture) return after_latest;
    // the latest crossing is still pending: the output shows the side before
    // it, unless the crossing before that was itself undone in time
    if (found == 2 && crossing_time[1] + crossing_delay(k, crossing_slope[1]) > crossing_time[0])
      return after_latest;
    return !after_latest;
  endfunction

  // unit normal deviate, Box-Muller on the model's own seed
  integer seed = SEED;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // latches, bubble corrector and encoder

  logic [LEVELS:1] level_out;
  logic [3:0]      word;

  function automatic logic [3:0] encode(input logic [LEVELS:1] thermometer);
    logic [LEVELS + 1:0] padded;
    logic [3:0] code;
    padded = {1'b0, thermometer, 1'b1};
    code = 4'd0;
    for (int k = 1; k <= LEVELS; k++)
      if ((padded[k - 1] + padded[k] + padded[k + 1]) >= 2
          && !(k < LEVELS && (padded[k] + padded[k + 1] + padded[k + 2]) >= 2))
        code = code | 4'(k);
    return code;
  endfunction

  always @(posedge clk) begin
    real now, rail_now, threshold;
    now = seconds();
    rail_now = rail(now);
    for (int k = 1; k <= LEVELS; k++) begin
      threshold = level_trip(k, rail_now) + noise[k] * gauss();
      level_out[k] = level_state(k, threshold, now);
    end
    d <= word;
    word = encode(level_out);
  end

endmodule
