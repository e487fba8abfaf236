`timescale 1ns / 1fs

// Every delay comes from the parameter file and may be zero.
/* verilator lint_off ZERODLY */

module wlpump (
    input  wire [21:0] inputs,
    output wire [20:0] outputs
);

  // code steps
  localparam real vboot_step_v = 3.2e-3;
  localparam real vdd_step_v = 2e-3;
  localparam real pump_step_a = 5e-6;
  localparam real supply_step_a = 10e-6;
  localparam int code_top = 1023;

  // inputs, most significant bit first as d_cosim lists them
  wire en = inputs[21];
  wire sel = inputs[20];
  wire [9:0] vdd_code = inputs[19:10];
  wire [9:0] vboot_code = inputs[9:0];

  // parameters, in SI units
  real divider_ratio_sel0, divider_ratio_sel1;
  real trip_up_v, trip_down_v, delay_rise_s, delay_fall_s;
  real ring_start_s, freeze_s, ring_frequency_hz, slices_sel0, slices_sel1;
  real supply_v, pump_open_v_sel0, pump_open_v_sel1, pump_resistance_sel0, pump_resistance_sel1;
  real supply_idle_a, supply_running_a_sel0, supply_running_a_sel1, supply_gain_sel0, supply_gain_sel1;

  localparam int parameter_count = 21;
  localparam string parameter_names[parameter_count] = '{
      "divider_ratio_sel0", "divider_ratio_sel1", "trip_up_v", "trip_down_v", "delay_rise_s", "delay_fall_s",
      "ring_start_s", "freeze_s", "ring_frequency_hz", "slices_sel0", "slices_sel1", "supply_v",
      "pump_open_v_sel0", "pump_open_v_sel1", "pump_resistance_sel0", "pump_resistance_sel1",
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
    trip_up_v = value["trip_up_v"];
    trip_down_v = value["trip_down_v"];
    delay_rise_s = value["delay_rise_s"];
    delay_fall_s = value["delay_fall_s"];
    ring_start_s = value["ring_start_s"];
    freeze_s = value["freeze_s"];
    ring_frequency_hz = value["ring_frequency_hz"];
    slices_sel0 = value["slices_sel0"];
    slices_sel1 = value["slices_sel1"];
    supply_v = value["supply_v"];
    pump_open_v_sel0 = value["pump_open_v_sel0"];
    pump_open_v_sel1 = value["pump_open_v_sel1"];
    pump_resistance_sel0 = value["pump_resistance_sel0"];
    pump_resistance_sel1 = value["pump_resistance_sel1"];
    supply_idle_a = value["supply_idle_a"];
    supply_running_a_sel0 = value["supply_running_a_sel0"];
    supply_running_a_sel1 = value["supply_running_a_sel1"];
    supply_gain_sel0 = value["supply_gain_sel0"];
    supply_gain_sel1 = value["supply_gain_sel1"];

    // ranges
    if (divider_ratio_sel0 <= 0 || divider_ratio_sel1 <= 0) $fatal(1, "divider ratios must be positive");
    if (trip_down_v > trip_up_v) $fatal(1, "trip_down_v lies above trip_up_v");
    if (delay_rise_s < 0 || delay_fall_s < 0 || ring_start_s < 0 || freeze_s < 0)
      $fatal(1, "delays must not be negative");
    if (ring_frequency_hz <= 0 || supply_v <= 0) $fatal(1, "ring_frequency_hz and supply_v must be positive");
    if (slices_sel0 < 1 || slices_sel1 < 1 || slices_sel0 != $floor(slices_sel0) || slices_sel1 != $floor(slices_sel1))
      $fatal(1, "slice counts must be whole and at least 1");
    if (pump_resistance_sel0 <= 0 || pump_resistance_sel1 <= 0) $fatal(1, "pump resistances must be positive");
    if (supply_idle_a < 0 || supply_running_a_sel0 < 0 || supply_running_a_sel1 < 0 || supply_gain_sel0 < 0 || supply_gain_sel1 < 0)
      $fatal(1, "supply figures must not be negative");
  end

  // divider
  real vboot, vdd, tap;
  always_comb begin
    vboot = vboot_code * vboot_step_v;
    vdd = vdd_code * vdd_step_v;
    tap = (sel ? divider_ratio_sel1 : divider_ratio_sel0) * vboot;
  end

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
        #((level ? delay_rise_s : delay_fall_s) * 1s);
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
        #(ring_start_s * 1s);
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
        #(freeze_s * 1s);
        stopped = number;
        if (started <= number) delivering = 0;
      end
    join_none

  // pump, open-circuit voltage scaled with the supply behind its output resistance
  function automatic real pump_source_current();
    real open_v = (sel ? pump_open_v_sel1 : pump_open_v_sel0) * vdd / supply_v;
    real resistance = sel ? pump_resistance_sel1 : pump_resistance_sel0;
    real current = (open_v - vboot) / resistance;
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

  assign outputs = {run, code(supply_current, supply_step_a), code(pump_current, pump_step_a)};

endmodule
