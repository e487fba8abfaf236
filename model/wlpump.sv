`timescale 1ns / 1fs

// Every delay comes from the parameter file and may be zero.
/* verilator lint_off ZERODLY */

module wlpump (
    input  wire [21:0] inputs,
    output wire [21:0] outputs
);

  // code steps
  localparam real vboot_step_v = 3.2e-3;
  localparam real vdd_step_v = 2e-3;
  localparam real pump_step_a = 5e-6;
  localparam real supply_step_a = 0.5e-6;
  localparam int code_top = 1023;
  localparam int mantissa_top = 127;
  localparam int exponent_top = 7;

  // inputs, most significant bit first as d_cosim lists them
  wire en = inputs[21];
  wire sel = inputs[20];
  wire [9:0] vdd_code = inputs[19:10];
  wire [9:0] vboot_code = inputs[9:0];

  // parameters, in SI units
  real divider_ratio_sel0, divider_ratio_sel1, divider_fast_ratio_sel0, divider_fast_ratio_sel1;
  real divider_fast_time_s_sel0, divider_fast_time_s_sel1, divider_slow_ratio_sel0, divider_slow_ratio_sel1;
  real divider_slow_time_s_sel0, divider_slow_time_s_sel1;
  real trip_up_v, trip_down_v, delay_rise_s_sel0, delay_rise_s_sel1, delay_fall_s_sel0, delay_fall_s_sel1;
  real ring_start_s_sel0, ring_start_s_sel1, freeze_s_sel0, freeze_s_sel1, ring_frequency_hz, slices_sel0, slices_sel1;
  real supply_v;
  real pump_low_v_sel0, pump_low_a_sel0, pump_high_v_sel0, pump_high_a_sel0, pump_open_v_sel0;
  real pump_low_v_sel1, pump_low_a_sel1, pump_high_v_sel1, pump_high_a_sel1, pump_open_v_sel1;
  real supply_idle_a, supply_running_a_sel0, supply_running_a_sel1, supply_gain_sel0, supply_gain_sel1;

  localparam int parameter_count = 39;
  localparam string parameter_names[parameter_count] = '{
      "divider_ratio_sel0", "divider_ratio_sel1", "divider_fast_ratio_sel0", "divider_fast_ratio_sel1",
      "divider_fast_time_s_sel0", "divider_fast_time_s_sel1", "divider_slow_ratio_sel0", "divider_slow_ratio_sel1",
      "divider_slow_time_s_sel0", "divider_slow_time_s_sel1", "trip_up_v", "trip_down_v", "delay_rise_s_sel0", "delay_rise_s_sel1", "delay_fall_s_sel0", "delay_fall_s_sel1",
      "ring_start_s_sel0", "ring_start_s_sel1", "freeze_s_sel0", "freeze_s_sel1", "ring_frequency_hz",
      "slices_sel0", "slices_sel1", "supply_v",
      "pump_low_v_sel0", "pump_low_a_sel0", "pump_high_v_sel0", "pump_high_a_sel0", "pump_open_v_sel0",
      "pump_low_v_sel1", "pump_low_a_sel1", "pump_high_v_sel1", "pump_high_a_sel1", "pump_open_v_sel1",
      "supply_idle_a", "supply_running_a_sel0", "supply_running_a_sel1", "supply_gain_sel0", "supply_gain_sel1"};

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // decimal number with optional sign, fraction and exponent, and nothing else
  function automatic bit is_number(string text);
    int position = 0, digits = 0, exponent_digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic void split(string line, output string words[$]);
    int first = 0;
    words = {};
    while (first < line.len()) begin
      int last;
      while (first < line.len() && is_space(line[first])) first++;
      if (first == line.len()) break;
      last = first;
      while (last + 1 < line.len() && !is_space(line[last+1])) last++;
      words.push_back(line.substr(first, last));
      first = last + 1;
    end
  endfunction

  // parameter file, named by WLPUMP_PARAMETERS, read at time zero
  // ngspice's Verilator shim does not hand d_cosim's arguments to the model, so the name comes from the environment.
  initial begin : read_parameters
    string file_name, line, words[$];
    real value[string];
    int file, line_number;
    $c(file_name, " = std::getenv(\"WLPUMP_PARAMETERS\") ? std::getenv(\"WLPUMP_PARAMETERS\") : \"\";");
    line_number = 0;
    if (file_name == "") $fatal(1, "WLPUMP_PARAMETERS names no parameter file");
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "cannot open %s", file_name);
    while ($fgets(line, file) != 0) begin
      line_number++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (words.size() != 2 || !is_number(words[1]))
        $fatal(1, "%s:%0d: not a line of a name and a number", file_name, line_number);
      if (!(words[0] inside {parameter_names}))
        $fatal(1, "%s:%0d: unknown parameter %s", file_name, line_number, words[0]);
      if (value.exists(words[0]))
        $fatal(1, "%s:%0d: %s given twice", file_name, line_number, words[0]);
      value[words[0]] = words[1].atoreal();
    end
    $fclose(file);
    foreach (parameter_names[index])
      if (!value.exists(parameter_names[index])) $fatal(1, "%s: %s missing", file_name, parameter_names[index]);

    divider_ratio_sel0 = value["divider_ratio_sel0"];
    divider_ratio_sel1 = value["divider_ratio_sel1"];
    divider_fast_ratio_sel0 = value["divider_fast_ratio_sel0"];
    divider_fast_ratio_sel1 = value["divider_fast_ratio_sel1"];
    divider_fast_time_s_sel0 = value["divider_fast_time_s_sel0"];
    divider_fast_time_s_sel1 = value["divider_fast_time_s_sel1"];
    divider_slow_ratio_sel0 = value["divider_slow_ratio_sel0"];
    divider_slow_ratio_sel1 = value["divider_slow_ratio_sel1"];
    divider_slow_time_s_sel0 = value["divider_slow_time_s_sel0"];
    divider_slow_time_s_sel1 = value["divider_slow_time_s_sel1"];
    trip_up_v = value["trip_up_v"];
    trip_down_v = value["trip_down_v"];
    delay_rise_s_sel0 = value["delay_rise_s_sel0"];
    delay_rise_s_sel1 = value["delay_rise_s_sel1"];
    delay_fall_s_sel0 = value["delay_fall_s_sel0"];
    delay_fall_s_sel1 = value["delay_fall_s_sel1"];
    ring_start_s_sel0 = value["ring_start_s_sel0"];
    ring_start_s_sel1 = value["ring_start_s_sel1"];
    freeze_s_sel0 = value["freeze_s_sel0"];
    freeze_s_sel1 = value["freeze_s_sel1"];
    ring_frequency_hz = value["ring_frequency_hz"];
    slices_sel0 = value["slices_sel0"];
    slices_sel1 = value["slices_sel1"];
    supply_v = value["supply_v"];
    pump_low_v_sel0 = value["pump_low_v_sel0"];
    pump_low_a_sel0 = value["pump_low_a_sel0"];
    pump_high_v_sel0 = value["pump_high_v_sel0"];
    pump_high_a_sel0 = value["pump_high_a_sel0"];
    pump_open_v_sel0 = value["pump_open_v_sel0"];
    pump_low_v_sel1 = value["pump_low_v_sel1"];
    pump_low_a_sel1 = value["pump_low_a_sel1"];
    pump_high_v_sel1 = value["pump_high_v_sel1"];
    pump_high_a_sel1 = value["pump_high_a_sel1"];
    pump_open_v_sel1 = value["pump_open_v_sel1"];
    supply_idle_a = value["supply_idle_a"];
    supply_running_a_sel0 = value["supply_running_a_sel0"];
    supply_running_a_sel1 = value["supply_running_a_sel1"];
    supply_gain_sel0 = value["supply_gain_sel0"];
    supply_gain_sel1 = value["supply_gain_sel1"];

    // ranges
    if (divider_ratio_sel0 <= 0 || divider_ratio_sel1 <= 0 || divider_fast_ratio_sel0 <= 0 || divider_fast_ratio_sel1 <= 0
        || divider_slow_ratio_sel0 <= 0 || divider_slow_ratio_sel1 <= 0)
      $fatal(1, "divider ratios must be positive");
    if (divider_fast_time_s_sel0 <= 0 || divider_fast_time_s_sel1 <= 0 || divider_slow_time_s_sel0 <= 0 || divider_slow_time_s_sel1 <= 0)
      $fatal(1, "divider times must be positive");
    if (trip_down_v > trip_up_v) $fatal(1, "trip_down_v lies above trip_up_v");
    if (delay_rise_s_sel0 < 0 || delay_rise_s_sel1 < 0 || delay_fall_s_sel0 < 0 || delay_fall_s_sel1 < 0 || ring_start_s_sel0 < 0 || ring_start_s_sel1 < 0 || freeze_s_sel0 < 0 || freeze_s_sel1 < 0)
      $fatal(1, "delays must not be negative");
    if (ring_frequency_hz <= 0 || supply_v <= 0) $fatal(1, "ring_frequency_hz and supply_v must be positive");
    if (slices_sel0 < 1 || slices_sel1 < 1 || slices_sel0 != $floor(slices_sel0) || slices_sel1 != $floor(slices_sel1))
      $fatal(1, "slice counts must be whole and at least 1");
    if (!(pump_low_v_sel0 < pump_high_v_sel0 && pump_high_v_sel0 < pump_open_v_sel0 && pump_high_a_sel0 > 0)
        || !(pump_low_v_sel1 < pump_high_v_sel1 && pump_high_v_sel1 < pump_open_v_sel1 && pump_high_a_sel1 > 0))
      $fatal(1, "pump levels must rise from low to high to open, with a positive current at high");
    if (supply_idle_a < 0 || supply_running_a_sel0 < 0 || supply_running_a_sel1 < 0 || supply_gain_sel0 < 0 || supply_gain_sel1 < 0)
      $fatal(1, "supply figures must not be negative");
  end

  // codes to volts
  real vboot, vdd;
  always_comb begin
    vboot = vboot_code * vboot_step_v;
    vdd = vdd_code * vdd_step_v;
  end

  // divider: the tap follows a fast change of VBOOT at the fast ratio, and relaxes to the dc ratio in two parts
  // The string's capacitance to substrate makes it an RC line: part of the excess over the dc ratio decays in tens of
  // nanoseconds and the rest in microseconds. Both parts are brought up to date on every code of VBOOT and every
  // nanosecond, so that the tap also relaxes across a trip point while VBOOT holds its code.
  real tap = 0, fast_excess = 0, slow_excess = 0, last_vboot = 0;
  realtime last_time = 0;
  bit following = 0;
  task automatic follow();
    real ratio = sel ? divider_ratio_sel1 : divider_ratio_sel0;
    real fast_ratio = sel ? divider_fast_ratio_sel1 : divider_fast_ratio_sel0;
    real slow_ratio = sel ? divider_slow_ratio_sel1 : divider_slow_ratio_sel0;
    real fast_time = sel ? divider_fast_time_s_sel1 : divider_fast_time_s_sel0;
    real slow_time = sel ? divider_slow_time_s_sel1 : divider_slow_time_s_sel0;
    real elapsed = ($realtime - last_time) * 1e-9;
    // the tap starts at the dc ratio once the inputs carry a supply
    if (following) begin
      fast_excess = fast_excess * $exp(-elapsed / fast_time) + (fast_ratio - slow_ratio) * (vboot - last_vboot);
      slow_excess = slow_excess * $exp(-elapsed / slow_time) + (slow_ratio - ratio) * (vboot - last_vboot);
    end
    following = vdd > 0;
    last_vboot = vboot;
    last_time = $realtime;
    tap = ratio * vboot + fast_excess + slow_excess;
  endtask
  always @(vboot or vdd or sel) follow();
  always #1 follow();

  // comparator decision, held between the trip points
  logic decision = 0;
  always_latch begin
    if (!en) decision = 0;
    else if (tap < trip_down_v) decision = 1;
    else if (tap > trip_up_v) decision = 0;
  end

  // RUN after the comparator's delay, low at once while EN is low
  logic run_delayed = 0;
  always @(decision)
    fork
      automatic logic level = decision;
      begin
        #((level ? (sel ? delay_rise_s_sel1 : delay_rise_s_sel0) : (sel ? delay_fall_s_sel1 : delay_fall_s_sel0)) * 1s);
        run_delayed = level;
      end
    join_none
  wire run = en && run_delayed;

  // ring: delivering from ring_start_s after RUN rises until freeze_s after RUN falls
  // Bursts are numbered so that a start that comes after its own burst's freeze is dropped, and a freeze does not
  // end a later burst that has already started.
  logic delivering = 0;
  int burst = 0, started = 0, stopped = 0;
  always @(posedge run) begin
    burst++;
    fork
      automatic int number = burst;
      begin
        #((sel ? ring_start_s_sel1 : ring_start_s_sel0) * 1s);
        if (stopped < number) begin
          started = number;
          delivering = 1;
        end
      end
    join_none
  end
  always @(negedge run)
    fork
      automatic int number = burst;
      begin
        #((sel ? freeze_s_sel1 : freeze_s_sel0) * 1s);
        stopped = number;
        if (started <= number) delivering = 0;
      end
    join_none

  // pump current, piecewise linear in VBOOT through the core bench's two band levels and its open-circuit voltage
  // VBOOT is referred to the bench's supply and the current scaled with VDD, as for a pump of fixed gain.
  function automatic real pump_source_current();
    real scale, level, current;
    real low_v = sel ? pump_low_v_sel1 : pump_low_v_sel0;
    real low_a = sel ? pump_low_a_sel1 : pump_low_a_sel0;
    real high_v = sel ? pump_high_v_sel1 : pump_high_v_sel0;
    real high_a = sel ? pump_high_a_sel1 : pump_high_a_sel0;
    real open_v = sel ? pump_open_v_sel1 : pump_open_v_sel0;
    if (vdd <= 0) return 0;
    scale = vdd / supply_v;
    level = vboot / scale;
    if (level < high_v) current = low_a + (level - low_v) * (high_a - low_a) / (high_v - low_v);
    else current = high_a * (open_v - level) / (open_v - high_v);
    current = current * scale;
    return current > 0 ? current : 0;
  endfunction

  // packets, two a slice each ring period, each holding the current at its start
  real packet_current = 0;
  int train = 0;
  always @(posedge delivering) begin
    train++;
    fork
      automatic int number = train;
      while (delivering && train == number) begin
        packet_current = pump_source_current();
        #(1s / (2 * (sel ? slices_sel1 : slices_sel0) * ring_frequency_hz));
      end
    join_none
  end

  // currents
  real pump_current, supply_current;
  always_comb begin
    pump_current = delivering ? packet_current : 0;
    supply_current = supply_idle_a
        + (delivering ? (sel ? supply_running_a_sel1 + supply_gain_sel1 * pump_current
                             : supply_running_a_sel0 + supply_gain_sel0 * pump_current) : 0);
  end

  // output codes, rounded and clamped to 10 bits
  function automatic logic [9:0] code(real value, real step);
    real count = $floor(value / step + 0.5);
    if (count < 0) return 0;
    if (count > code_top) return 10'(code_top);
    return 10'($rtoi(count));
  endfunction

  // supply code: three exponent bits over seven mantissa bits, the current being mantissa * 2**exponent steps
  // The idle current of 7 to 15 uA then reads within 0.25 uA, and the running current reaches 8.1 mA.
  function automatic logic [9:0] floating_code(real value, real step);
    real count = value / step;
    real mantissa;
    int exponent = 0;
    if (count <= 0) return 0;
    while (exponent < exponent_top && $floor(count / 2.0 ** exponent + 0.5) > mantissa_top) exponent++;
    mantissa = $floor(count / 2.0 ** exponent + 0.5);
    if (mantissa > mantissa_top) mantissa = mantissa_top;
    return {3'(exponent), 7'($rtoi(mantissa))};
  endfunction

  // The delivering bit also goes out, and the subcircuit gates the pump current with it: ngspice at times drops an
  // output event of d_cosim without a warning, and a pump code bit left set would then charge VBOOT without end.
  assign outputs = {run, delivering, floating_code(supply_current, supply_step_a), code(pump_current, pump_step_a)};

endmodule
