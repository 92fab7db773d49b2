`timescale 1ps / 1fs

// Real-number model of the analog lane for Icarus, from the logic's outputs to the far-end slicer.
// Each word becomes 64 launch levels at the pads, with the swing, launch step and even/odd skew of
// the parameters, and the far end is the sum of their steps on the channel's step response, which
// is built from the pulse-response taps. The duty detector filters each word's mean pad level and
// decides on wclk. Parameters are read at time 0 from the file named by +params=PATH.
module lane_model (
    input  logic        wclk,
    input  logic [63:0] word,
    input  logic [4:0]  en,
    input  logic [6:0]  duty,
    input  logic        tail_en,
    input  logic        clk_en,
    output logic        bias_ok,
    output logic        up,
    output logic [63:0] rx_word
);

  localparam real UI = 100e-12;
  localparam int BITS = 64;
  localparam real WORD_PERIOD = BITS * UI;
  localparam int NAMES = 21;
  // names from here on may be left out, and then count as 0
  localparam int OPTIONAL = 19;
  localparam int MAX_TAPS = 8192;
  localparam int MAX_SHAPE = 1024;
  localparam int BIT_RING = 1024;
  localparam int WORD_RING = BIT_RING / BITS;
  localparam int RX_QUEUE = 8;
  // up reaches half of vdd at most 0.99 ns after the rising edge of wclk (ss, 105 C)
  localparam real DECISION_DELAY = 1000e-12;

  // Parameters
  real driver_swing_10g_vppd, driver_swing_5g_vppd, driver_edge_10g_s, driver_edge_5g_s;
  int  code_10g, code_5g;
  real skew_raw_s, skew_per_code_s;
  real detector_offset_v, detector_sign, detector_tau1_s, detector_tau2_s;
  real tail_settle_s, bias_up_s, serial_delay_s, channel_step_s;
  real noise_rms_v, jitter_rms_s;
  real edge_into_lone_s, edge_out_of_lone_s;
  real taps[0:MAX_TAPS-1];
  int  tap_count;

  // Launch step of each rate (0 for 10 Gb/s, 1 for 5 Gb/s), 0 to 1 every driver_shape_step_s,
  // with the pad's middle crossing in the middle of the table
  real driver_shape_step_s;
  real shape[0:2*MAX_SHAPE-1];
  int  shape_count[0:1];

  // Channel step response and its running integral, on channel_step_s
  real step_response[0:2*MAX_TAPS-1];
  real step_integral[0:2*MAX_TAPS];
  int  step_count;
  real step_final;
  real settle_time;
  real peak_time;
  real dc_gain;

  // Launched bits, oldest first. Bit k starts at its word's start plus (k mod 64) UI, moved by a
  // quarter of its word's skew, and its launch step spans its word's width.
  real bit_step[0:BIT_RING-1];
  real bit_level[0:BIT_RING-1];
  bit  bit_value[0:BIT_RING-1];
  real bit_shift[0:BIT_RING-1];
  int  bit_total;
  real word_start[0:WORD_RING-1];
  real word_skew[0:WORD_RING-1];
  real word_width[0:WORD_RING-1];
  int  word_slot[0:WORD_RING-1];
  real launch_level;
  real launched_until;
  real last_boundary;

  // Slicer samples: far-end response at each bit's sample time to the edge that starts a bit j
  // UIs earlier, for edges of even and of odd bits, at the current launch step and skew
  localparam int MAX_REACH = 256;
  real sample_even[0:MAX_REACH-1];
  real sample_odd[0:MAX_REACH-1];
  real slope_even[0:MAX_REACH-1];
  real slope_odd[0:MAX_REACH-1];
  int  reach_before, reach_after;
  int  sample_slot;
  int  launch_slot;
  real sample_skew;

  // Far-end words waiting for their last sample to pass
  real rx_ready[0:RX_QUEUE-1];
  logic [63:0] rx_bits[0:RX_QUEUE-1];
  int  rx_head, rx_fill;

  // State
  logic [63:0] held_word;
  logic        word_held;
  real tail_level;
  real filter_first, filter_second;
  real pad_mean[0:3];
  real pad_start[0:3];
  int  words_launched;
  int  previous_first;
  real wclk_period;
  real last_wclk;

  // Parameter file

  function automatic bit is_number(input string text);
    int digits, i;
    byte c;
    bit seen_point, seen_exponent;
    digits = 0;
    seen_point = 0;
    seen_exponent = 0;
    for (i = 0; i < text.len(); i++) begin
      c = text[i];
      if (c >= "0" && c <= "9") digits++;
      else if ((c == "+" || c == "-") && (i == 0 || text[i-1] == "e" || text[i-1] == "E")) ;
      else if (c == "." && !seen_point && !seen_exponent) seen_point = 1;
      else if ((c == "e" || c == "E") && !seen_exponent && digits > 0 && i < text.len() - 1)
        seen_exponent = 1;
      else return 0;
    end
    return digits > 0;
  endfunction

  function automatic string index_name(input int index);
    case (index)
      0: return "driver_swing_10g_vppd";
      1: return "driver_swing_5g_vppd";
      2: return "driver_edge_10g_s";
      3: return "driver_edge_5g_s";
      4: return "code_10g";
      5: return "code_5g";
      6: return "skew_raw_s";
      7: return "skew_per_code_s";
      8: return "detector_offset_v";
      9: return "detector_sign";
      10: return "detector_tau1_s";
      11: return "detector_tau2_s";
      12: return "tail_settle_s";
      13: return "bias_up_s";
      14: return "serial_delay_s";
      15: return "channel_step_s";
      16: return "noise_rms_v";
      17: return "jitter_rms_s";
      18: return "driver_shape_step_s";
      19: return "edge_into_lone_s";
      20: return "edge_out_of_lone_s";
      default: return "";
    endcase
  endfunction

  // Icarus miscompiles a case on a string, so names are compared one by one
  function automatic int name_index(input string name);
    for (int index = 0; index < NAMES; index++)
      if (index_name(index) == name) return index;
    return -1;
  endfunction

  task automatic set_value(input int index, input real value);
    case (index)
      0: driver_swing_10g_vppd = value;
      1: driver_swing_5g_vppd = value;
      2: driver_edge_10g_s = value;
      3: driver_edge_5g_s = value;
      4: code_10g = $rtoi(value);
      5: code_5g = $rtoi(value);
      6: skew_raw_s = value;
      7: skew_per_code_s = value;
      8: detector_offset_v = value;
      9: detector_sign = value;
      10: detector_tau1_s = value;
      11: detector_tau2_s = value;
      12: tail_settle_s = value;
      13: bias_up_s = value;
      14: serial_delay_s = value;
      15: channel_step_s = value;
      16: noise_rms_v = value;
      17: jitter_rms_s = value;
      18: driver_shape_step_s = value;
      19: edge_into_lone_s = value;
      default: edge_out_of_lone_s = value;
    endcase
  endtask

  function bit finite(input real value);
    return value == value && value < 1e30 && value > -1e30;
  endfunction

  task automatic read_parameters();
    string path, line, name, text, extra;
    int file, number, index, fields, cut, i;
    bit seen[0:NAMES-1];
    bit tap_seen[0:MAX_TAPS-1];
    bit shape_seen[0:2*MAX_SHAPE-1];
    string prefix;
    int rate;
    real value;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file, give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %s", path);
    for (i = 0; i < NAMES; i++) seen[i] = 0;
    for (i = 0; i < MAX_TAPS; i++) tap_seen[i] = 0;
    for (i = 0; i < 2 * MAX_SHAPE; i++) shape_seen[i] = 0;
    tap_count = 0;
    shape_count[0] = 0;
    shape_count[1] = 0;
    number = 0;

    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      number++;
      cut = line.len();
      for (i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          cut = i;
          break;
        end
      line = line.substr(0, cut - 1);
      name = "";
      text = "";
      extra = "";
      fields = (cut == 0) ? 0 : $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0 || name == "") continue;
      if (fields != 2 || !is_number(text))
        $fatal(1, "model: %s:%0d is not 'name value': %s", path, number, line);
      value = text.atoreal();
      if (!finite(value)) $fatal(1, "model: %s:%0d: %s is not finite", path, number, name);

      if (name.len() > 12 && name.substr(0, 11) == "channel_tap_") begin
        text = name.substr(12, name.len() - 1);
        if (!is_number(text) || text.atoi() < 0 || text.atoi() >= MAX_TAPS || $sformatf("%0d", text.atoi()) != text)
          $fatal(1, "model: %s:%0d: bad tap name %s", path, number, name);
        index = text.atoi();
        if (tap_seen[index]) $fatal(1, "model: %s:%0d: %s given twice", path, number, name);
        tap_seen[index] = 1;
        taps[index] = value;
        if (index + 1 > tap_count) tap_count = index + 1;
      end else if (name.len() > 13 && name.substr(0, 11) == "driver_shape") begin
        rate = -1;
        if (name.len() > 17 && name.substr(0, 16) == "driver_shape_10g_") begin
          rate = 0;
          text = name.substr(17, name.len() - 1);
        end else if (name.len() > 16 && name.substr(0, 15) == "driver_shape_5g_") begin
          rate = 1;
          text = name.substr(16, name.len() - 1);
        end else if (name == "driver_shape_step_s") begin
          text = "";
        end else $fatal(1, "model: %s:%0d: unknown name %s", path, number, name);
        if (rate < 0) begin
          index = name_index(name);
          if (seen[index]) $fatal(1, "model: %s:%0d: %s given twice", path, number, name);
          seen[index] = 1;
          set_value(index, value);
        end else begin
          if (!is_number(text) || text.atoi() < 0 || text.atoi() >= MAX_SHAPE || $sformatf("%0d", text.atoi()) != text)
            $fatal(1, "model: %s:%0d: bad shape point name %s", path, number, name);
          index = text.atoi();
          if (shape_seen[rate * MAX_SHAPE + index]) $fatal(1, "model: %s:%0d: %s given twice", path, number, name);
          shape_seen[rate * MAX_SHAPE + index] = 1;
          shape[rate * MAX_SHAPE + index] = value;
          if (index + 1 > shape_count[rate]) shape_count[rate] = index + 1;
        end
      end else begin
        index = name_index(name);
        if (index < 0) $fatal(1, "model: %s:%0d: unknown name %s", path, number, name);
        if (seen[index]) $fatal(1, "model: %s:%0d: %s given twice", path, number, name);
        seen[index] = 1;
        set_value(index, value);
      end
    end
    $fclose(file);

    for (i = 0; i < NAMES; i++)
      if (!seen[i] && i < OPTIONAL) $fatal(1, "model: %s has no %s", path, index_name(i));
      else if (!seen[i]) set_value(i, 0);
    if (tap_count == 0) $fatal(1, "model: %s has no channel taps", path);
    for (i = 0; i < tap_count; i++)
      if (!tap_seen[i]) $fatal(1, "model: %s has no channel_tap_%0d", path, i);
    for (rate = 0; rate < 2; rate++) begin
      prefix = rate ? "driver_shape_5g_" : "driver_shape_10g_";
      if (shape_count[rate] == 0) $fatal(1, "model: %s has no %s points", path, prefix);
      for (i = 0; i < shape_count[rate]; i++)
        if (!shape_seen[rate * MAX_SHAPE + i]) $fatal(1, "model: %s has no %s%0d", path, prefix, i);
    end
  endtask

  task automatic check_parameters();
    if (!(driver_swing_10g_vppd > 0 && driver_swing_10g_vppd < 2 && driver_swing_5g_vppd > 0 && driver_swing_5g_vppd < 2))
      $fatal(1, "model: driver swings must lie between 0 and 2 Vppd");
    if (!(driver_edge_10g_s > 0 && driver_edge_10g_s < UI && driver_edge_5g_s > 0 && driver_edge_5g_s < 2 * UI))
      $fatal(1, "model: driver edges must be positive and under a UI of their rate");
    if (code_10g < 0 || code_10g > 31 || code_5g < 0 || code_5g > 31 || code_10g == code_5g)
      $fatal(1, "model: code_10g and code_5g must be two different 5-bit codes");
    if (detector_sign != 1 && detector_sign != -1)
      $fatal(1, "model: detector_sign must be +1 or -1, not %g", detector_sign);
    if (!(detector_tau1_s > 0 && detector_tau2_s > 0 && tail_settle_s > 0 && bias_up_s >= 0 && serial_delay_s >= 0))
      $fatal(1, "model: time constants must be positive and delays not negative");
    if (!(noise_rms_v >= 0 && jitter_rms_s >= 0))
      $fatal(1, "model: the assumed noise and jitter must not be negative");
    if ($abs(skew_raw_s) + 64 * $abs(skew_per_code_s) > UI)
      $fatal(1, "model: an even/odd skew of a UI or more is outside the model");
    if (!($abs(edge_into_lone_s) < UI / 8 && $abs(edge_out_of_lone_s) < UI / 8))
      $fatal(1, "model: the lone-bit edge shifts must be under an eighth of a UI, not %g and %g s",
             edge_into_lone_s, edge_out_of_lone_s);
    check_shapes();
  endtask

  // A launch step runs from exactly 0 to exactly 1, stays near that range, and lasts under 10 UI
  task automatic check_shapes();
    int rate, i;
    real value;
    if (!(driver_shape_step_s > 0 && driver_shape_step_s <= UI / 4))
      $fatal(1, "model: driver_shape_step_s must be positive and at most a quarter UI, not %g s", driver_shape_step_s);
    for (rate = 0; rate < 2; rate++) begin
      if (shape_count[rate] < 3 || (shape_count[rate] - 1) * driver_shape_step_s > 10 * UI)
        $fatal(1, "model: the %s launch step has %0d points, which must be at least 3 and span under 10 UI",
               rate ? "5g" : "10g", shape_count[rate]);
      if (shape[rate * MAX_SHAPE] != 0 || shape[rate * MAX_SHAPE + shape_count[rate] - 1] != 1)
        $fatal(1, "model: the %s launch step must start at 0 and end at 1", rate ? "5g" : "10g");
      for (i = 0; i < shape_count[rate]; i++) begin
        value = shape[rate * MAX_SHAPE + i];
        if (!(value >= -0.5 && value <= 1.5))
          $fatal(1, "model: point %0d of the %s launch step is %g, outside -0.5 to 1.5", i, rate ? "5g" : "10g", value);
      end
    end
  endtask

  // Channel

  // Builds the step response from the taps and checks that the taps look like a channel: every tap
  // finite, the largest one positive and larger than any negative one, the record long enough for
  // the pulse to have died out, and a dc gain that a passive channel between 100 ohm ends can have.
  task automatic prepare_channel();
    int per_ui, i, j, peak, first, last;
    real sum, largest, smallest;

    if (!(channel_step_s > 0)) $fatal(1, "model: channel_step_s must be positive");
    per_ui = $rtoi(UI / channel_step_s + 0.5);
    if (per_ui < 4 || $abs(per_ui * channel_step_s - UI) > 1e-3 * channel_step_s)
      $fatal(1, "model: channel_step_s must divide the UI at least 4 times, not %g s", channel_step_s);

    sum = 0;
    largest = taps[0];
    smallest = taps[0];
    peak = 0;
    for (i = 0; i < tap_count; i++) begin
      if (!finite(taps[i])) $fatal(1, "model: channel_tap_%0d is not finite", i);
      sum += taps[i];
      if (taps[i] > largest) begin
        largest = taps[i];
        peak = i;
      end
      if (taps[i] < smallest) smallest = taps[i];
    end
    if (!(largest > 0) || -smallest > largest)
      $fatal(1, "model: the main tap (%g) must be positive and the largest", largest);
    if ($abs(taps[tap_count - 1]) > 0.01 * largest)
      $fatal(1, "model: the last channel tap is %g of the peak, so the record is too short", taps[tap_count - 1] / largest);
    dc_gain = sum * channel_step_s / UI;
    if (dc_gain < 0.3 || dc_gain > 0.51)
      $fatal(1, "model: the taps give a dc gain of %g, outside 0.3 to 0.51 for 100 ohm at both ends", dc_gain);
    // the slicer samples in the middle of the span where the pulse is within 10% of its peak
    first = peak;
    while (first > 0 && taps[first - 1] >= 0.9 * largest) first--;
    last = peak;
    while (last < tap_count - 1 && taps[last + 1] >= 0.9 * largest) last++;
    peak_time = (first + last) / 2.0 * channel_step_s;

    // step = sum of the pulse response shifted by whole UIs
    step_count = tap_count + per_ui;
    for (i = 0; i < step_count; i++) begin
      step_response[i] = 0;
      for (j = i; j >= 0; j -= per_ui)
        if (j < tap_count) step_response[i] += taps[j];
    end
    step_final = step_response[step_count - 1];
    step_integral[0] = 0;
    for (i = 0; i < step_count; i++)
      step_integral[i + 1] = step_integral[i] + 0.5 * channel_step_s * (step_response[i] + (i + 1 < step_count ? step_response[i + 1] : step_final));

    // beyond settle_time the step is within 0.2% of its final value
    settle_time = 0;
    for (i = step_count - 1; i >= 0; i--)
      if ($abs(step_response[i] - step_final) > 2e-3 * $abs(step_final)) begin
        settle_time = (i + 1) * channel_step_s;
        break;
      end
  endtask

  function real integral_at(input real time_s);
    real position, fraction;
    int index;
    if (time_s <= 0) return 0;
    position = time_s / channel_step_s;
    index = $rtoi(position);
    if (index >= step_count) return step_integral[step_count] + step_final * (time_s - step_count * channel_step_s);
    fraction = position - index;
    return step_integral[index] + fraction * (step_integral[index + 1] - step_integral[index]);
  endfunction

  // The far-end response to one launch step is tabulated once for each rate. Index m holds the
  // response m channel steps after the launch step begins.
  localparam int RAMP_TABLES = 2;
  real ramp_table[0:RAMP_TABLES*2*MAX_TAPS-1];
  real ramp_table_width[0:RAMP_TABLES-1];
  int  ramp_table_length[0:RAMP_TABLES-1];

  // Each piece of the launch step between two points is a ramp on the channel's step response
  task automatic prepare_shape(input int k);
    int m, i, length, count;
    real width, age, total, rise;
    count = shape_count[k];
    width = (count - 1) * driver_shape_step_s;
    length = $rtoi((settle_time + width) / channel_step_s) + 2;
    if (length > 2 * MAX_TAPS) $fatal(1, "model: channel settles too slowly for the ramp table");
    for (m = 0; m < length; m++) begin
      age = m * channel_step_s;
      total = 0;
      for (i = 0; i + 1 < count; i++) begin
        rise = shape[k * MAX_SHAPE + i + 1] - shape[k * MAX_SHAPE + i];
        if (rise != 0)
          total += rise * (integral_at(age - i * driver_shape_step_s) - integral_at(age - (i + 1) * driver_shape_step_s))
                   / driver_shape_step_s;
      end
      ramp_table[k * 2 * MAX_TAPS + m] = total;
    end
    ramp_table_width[k] = width;
    ramp_table_length[k] = length;
  endtask

  // Far-end response at time_s after the middle of a launch step of table k
  function real ramp_response(input real time_s, input int k);
    real position, fraction;
    int index;
    position = (time_s + ramp_table_width[k] / 2) / channel_step_s;
    if (position <= 0) return 0;
    index = $rtoi(position);
    if (index >= ramp_table_length[k] - 1) return step_final;
    fraction = position - index;
    return ramp_table[k * 2 * MAX_TAPS + index] * (1 - fraction) + ramp_table[k * 2 * MAX_TAPS + index + 1] * fraction;
  endfunction

  function real bit_start(input int k);
    return word_start[(k / BITS) % WORD_RING] + (k % BITS) * UI;
  endfunction

  // Middle of bit k's leading ramp
  function real boundary(input int k);
    real skew;
    skew = word_skew[(k / BITS) % WORD_RING];
    return bit_start(k) + (k[0] ? skew / 4 : -skew / 4) + bit_shift[k % BIT_RING];
  endfunction

  function int oldest_bit();
    return bit_total > BIT_RING ? bit_total - BIT_RING : 0;
  endfunction

  // Last bit whose leading ramp has begun by time_s, or -1
  function int last_bit_before(input real time_s);
    int low, high, middle;
    if (bit_total == 0) return -1;
    low = oldest_bit();
    high = bit_total - 1;
    if (boundary(low) - word_width[(low / BITS) % WORD_RING] / 2 > time_s) begin
      if (low > 0) $fatal(1, "model: far end asked at %g s, before the oldest bit kept", time_s);
      return -1;
    end
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (boundary(middle) - word_width[(middle / BITS) % WORD_RING] / 2 <= time_s) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  // Far-end differential at time_s: every launch edge on the channel's ramp response, and the
  // level before the oldest unsettled edge on the settled response
  function real far_end(input real time_s);
    int k, word, oldest;
    real total, age;
    k = last_bit_before(time_s);
    total = 0;
    oldest = oldest_bit();
    while (k >= 0) begin
      if (k < oldest) $fatal(1, "model: the bit record is shorter than the channel's settling time");
      word = (k / BITS) % WORD_RING;
      age = time_s - word_start[word] - (k % BITS) * UI + (k[0] ? -word_skew[word] / 4 : word_skew[word] / 4)
            - bit_shift[k % BIT_RING];
      if (age >= settle_time + word_width[word]) return total + bit_level[k % BIT_RING] * step_final;
      total += bit_step[k % BIT_RING] * ramp_response(age, word_slot[word]);
      k--;
    end
    return total;
  endfunction

  // Driver and final mux

  function real skew_now();
    return skew_raw_s + $signed(duty) * skew_per_code_s;
  endfunction

  task driver_setting(output real swing, output int slot);
    if (en == code_10g[4:0]) begin
      swing = driver_swing_10g_vppd;
      slot = 0;
    end else if (en == code_5g[4:0]) begin
      swing = driver_swing_5g_vppd;
      slot = 1;
    end else if (tail_en) begin
      $fatal(1, "model: en = %b with the tails on, and only codes %05b and %05b were measured", en, code_10g[4:0], code_5g[4:0]);
    end else begin
      swing = driver_swing_10g_vppd;
      slot = 0;
    end
  endtask

  // Shift of edge k. An edge into a lone bit comes edge_into_lone_s later than one between longer
  // runs, and an edge out of one edge_out_of_lone_s later. The shift is taken against an edge of the
  // clock pattern, which is both at once, because the skew and the serial delay come from that pattern.
  function real edge_shift(input int k);
    bit into, out_of;
    if (k < 1 || bit_value[k % BIT_RING] == bit_value[(k - 1) % BIT_RING]) return 0;
    into = k + 1 < bit_total && bit_value[(k + 1) % BIT_RING] != bit_value[k % BIT_RING];
    out_of = k >= 2 && bit_value[(k - 2) % BIT_RING] != bit_value[(k - 1) % BIT_RING];
    return (into ? 0 : -edge_into_lone_s) + (out_of ? 0 : -edge_out_of_lone_s);
  endfunction

  // Sends one word from start_s, with its even bits UI + skew/2 long and its odd bits UI - skew/2,
  // and returns its mean pad level. The launch level is the driver's open-circuit voltage, which
  // is twice the pad level. The channel input is checked here: finite, in time order, and within
  // the driver's range.
  task launch(input logic [63:0] bits, input real start_s, output real mean);
    real swing, width, skew, target, decay, level, sum;
    int n, word, slot, k;
    driver_setting(swing, slot);
    width = ramp_table_width[slot];
    skew = skew_now();
    if (!finite(start_s) || !finite(swing * tail_level) || !finite(skew) || !finite(width) || width <= 0)
      $fatal(1, "model: channel input is not finite at %g s", start_s);
    if (swing * tail_level > 2.0)
      $fatal(1, "model: channel input %g V is beyond the driver's range", swing * tail_level);
    if (start_s - skew / 4 <= last_boundary)
      $fatal(1, "model: launch out of order at %g s", start_s);
    word = (bit_total / BITS) % WORD_RING;
    word_start[word] = start_s;
    word_skew[word] = skew;
    word_width[word] = width;
    word_slot[word] = slot;
    launch_slot = word_slot[word];

    target = (tail_en && bias_ok) ? 1.0 : 0.0;
    decay = $exp(-UI / tail_settle_s);
    sum = 0;
    for (n = 0; n < BITS; n++) begin
      level = ((clk_en && bits[n]) ? swing : -swing) * tail_level;
      bit_step[bit_total % BIT_RING] = level - launch_level;
      bit_level[bit_total % BIT_RING] = level;
      bit_value[bit_total % BIT_RING] = clk_en && bits[n];
      sum += level * (n[0] ? UI - skew / 2 : UI + skew / 2);
      launch_level = level;
      bit_total++;
      tail_level = target + (tail_level - target) * decay;
    end
    mean = sum / 2 / WORD_PERIOD;

    // the word before learns the bit after its last one only now
    for (k = bit_total - BITS - 1; k < bit_total; k++)
      if (k >= 0) bit_shift[k % BIT_RING] = edge_shift(k);
    last_boundary = start_s + (BITS - 1) * UI + skew / 4;
    launched_until = start_s + WORD_PERIOD - skew / 4;
  endtask

  // Detector

  // Two RC sections driven by a level that holds for span_s
  task filter_step(input real level, input real span_s);
    real first, second, start_first, start_second;
    start_first = filter_first;
    start_second = filter_second;
    first = $exp(-span_s / detector_tau1_s);
    second = $exp(-span_s / detector_tau2_s);
    filter_first = level + (start_first - level) * first;
    if ($abs(detector_tau1_s - detector_tau2_s) < 1e-6 * detector_tau2_s)
      filter_second = level + (start_second - level) * second + (start_first - level) * span_s / detector_tau2_s * second;
    else
      filter_second = level + (start_second - level) * second
                      + (start_first - level) * detector_tau1_s / (detector_tau1_s - detector_tau2_s) * (first - second);
  endtask

  // Slicer

  task prepare_samples(input int slot, input real skew);
    int j;
    if (slot == sample_slot && skew == sample_skew) return;
    reach_before = $rtoi(peak_time / UI) + 2;
    reach_after = $rtoi((settle_time + ramp_table_width[slot]) / UI) + 2;
    if (reach_before + reach_after >= MAX_REACH) $fatal(1, "model: channel memory beyond %0d UI", MAX_REACH);
    for (j = -reach_before; j <= reach_after; j++) begin
      sample_even[j + reach_before] = ramp_response(j * UI + peak_time + skew / 4, slot);
      sample_odd[j + reach_before] = ramp_response(j * UI + peak_time - skew / 4, slot);
      slope_even[j + reach_before] = (ramp_response(j * UI + peak_time + skew / 4 + 1e-12, slot)
                                      - ramp_response(j * UI + peak_time + skew / 4 - 1e-12, slot)) / 2e-12;
      slope_odd[j + reach_before] = (ramp_response(j * UI + peak_time - skew / 4 + 1e-12, slot)
                                     - ramp_response(j * UI + peak_time - skew / 4 - 1e-12, slot)) / 2e-12;
    end
    sample_slot = slot;
    sample_skew = skew;
  endtask

  // Far-end bits of the word whose first bit is `first`, sampled at the pulse peak. This is a
  // bit-spaced FIR with the current launch step and skew over the whole channel memory.
  logic [63:0] slice_bits;
  int  slice_table;
  real slice_skew;
  bit  slice_valid = 0;

  task slice_word(input int first, input real start_s);
    logic [63:0] bits;
    int n, j, slot, m, k;
    real total, change, shift;
    bit same;
    if (first + BITS - 1 + reach_before >= bit_total) $fatal(1, "model: slicer ahead of the launched bits");

    // A word whose whole reach repeats the one before it (the clock pattern, or idle) slices the same
    if (slice_valid && sample_slot == slice_table && sample_skew == slice_skew && first - reach_after - 1 - BITS >= 0) begin
      same = 1;
      for (k = first - reach_after - 1; k < first + BITS + reach_before && same; k++)
        same = bit_step[k & (BIT_RING - 1)] == bit_step[(k - BITS) & (BIT_RING - 1)]
               && bit_level[k & (BIT_RING - 1)] == bit_level[(k - BITS) & (BIT_RING - 1)]
               && bit_shift[k & (BIT_RING - 1)] == bit_shift[(k - BITS) & (BIT_RING - 1)];
    end else same = 0;
    if (same) bits = slice_bits;
    else for (n = 0; n < BITS; n++) begin
      m = first + n;
      total = 0;
      for (j = -reach_before; j <= reach_after && m - j >= 0; j++) begin
        k = m - j;
        change = bit_step[k & (BIT_RING - 1)];
        shift = bit_shift[k & (BIT_RING - 1)];
        // a shifted edge is taken to first order on the response's slope
        if (change != 0 && shift == 0)
          total += change * (k[0] ? sample_odd[j + reach_before] : sample_even[j + reach_before]);
        else if (change != 0)
          total += change * (k[0] ? sample_odd[j + reach_before] - shift * slope_odd[j + reach_before]
                                  : sample_even[j + reach_before] - shift * slope_even[j + reach_before]);
      end
      k = m - reach_after - 1;
      if (k >= 0) total += bit_level[k & (BIT_RING - 1)] * step_final;
      bits[n] = total > 0;
    end
    slice_bits = bits;
    slice_table = sample_slot;
    slice_skew = sample_skew;
    slice_valid = 1;
    if (rx_fill == RX_QUEUE) $fatal(1, "model: far-end word queue overflow");
    slot = (rx_head + rx_fill) % RX_QUEUE;
    rx_bits[slot] = bits;
    rx_ready[slot] = start_s + (BITS - 1) * UI + peak_time;
    rx_fill++;
  endtask

  // Start-up

  initial begin
    bias_ok = 0;
    up = 0;
    rx_word = '0;
    read_parameters();
    check_parameters();
    prepare_channel();
    prepare_shape(0);
    prepare_shape(1);
    $display("model_channel_gain = %.4f", dc_gain);
    $display("model_channel_settle_ns = %.3f", settle_time * 1e9);
    bit_total = 0;
    launch_level = 0;
    launched_until = 0;
    last_boundary = -1;
    tail_level = 0;
    filter_first = 0;
    filter_second = 0;
    for (int i = 0; i < 4; i++) begin
      pad_mean[i] = 0;
      pad_start[i] = -1;
    end
    words_launched = 0;
    word_held = 0;
    rx_head = 0;
    sample_slot = -1;
    sample_skew = 0;
    rx_fill = 0;
    wclk_period = 0;
    last_wclk = -1;
    #(bias_up_s * 1e12) bias_ok = 1;
  end

  // ser2 takes the word in the middle of the word clock
  always @(negedge wclk) begin
    held_word <= word;
    word_held <= 1;
  end

  // One word clock
  always @(posedge wclk) begin : word_clock
    real now, start, mean, level;
    int i;
    bit decision;
    now = $realtime * 1e-12;

    if (last_wclk >= 0) begin
      wclk_period = now - last_wclk;
      if ($abs(wclk_period - WORD_PERIOD) > 0.01 * WORD_PERIOD)
        $fatal(1, "model: wclk period %g s, the model needs %g s", wclk_period, WORD_PERIOD);
    end
    last_wclk = now;

    // the detector sees the last word that spent most of a word clock at the pad
    level = 0;
    start = -1;
    for (i = 0; i < 4; i++)
      if (pad_start[i] >= 0 && pad_start[i] <= now - WORD_PERIOD / 2 && pad_start[i] > start) begin
        start = pad_start[i];
        level = pad_mean[i];
      end
    filter_step(level, WORD_PERIOD);
    decision = detector_sign * (filter_second - detector_offset_v) > 0;
    up <= #(DECISION_DELAY * 1e12) decision;

    // launch the held word
    if (word_held) begin
      start = now + serial_delay_s;
      launch(held_word, start, mean);
      pad_mean[words_launched % 4] = mean;
      pad_start[words_launched % 4] = start;
      prepare_samples(launch_slot, skew_now());
      if (words_launched > 0) slice_word(previous_first, start - WORD_PERIOD);
      previous_first = bit_total - BITS;
      words_launched++;
    end

    // hand over far-end words whose last sample has passed
    while (rx_fill > 0 && rx_ready[rx_head] <= now) begin
      rx_word <= rx_bits[rx_head];
      rx_head = (rx_head + 1) % RX_QUEUE;
      rx_fill--;
    end
  end

  // Eye and error-rate estimate

  // ln Q(x) for the Gaussian tail Q. Simpson's rule up to x = 6, the asymptotic series beyond.
  function automatic real log_tail(input real x);
    real sum, width, u, pdf;
    int i, steps;
    if (x > 6) return -x * x / 2 - $ln(x * $sqrt(2 * 3.141592653589793)) + $ln(1 - 1 / (x * x) + 3 / (x ** 4) - 15 / (x ** 6));
    if (x < -6) return 0;
    steps = 400;
    width = (12.0 - x) / steps;
    sum = 0;
    for (i = 0; i <= steps; i++) begin
      u = x + i * width;
      pdf = $exp(-u * u / 2) / $sqrt(2 * 3.141592653589793);
      sum += pdf * ((i == 0 || i == steps) ? 1 : (i % 2 == 1 ? 4 : 2));
    end
    return $ln(sum * width / 3);
  endfunction

  // Eye window: the bits and the time of each bit's start at the far end
  real eye_time[0:BIT_RING-1];
  bit  eye_bit[0:BIT_RING-1];
  int  eye_count;
  real best_phase;
  int  eye_first;

  // min(ones) - max(zeros) over the eye window, offset_s after each bit's far-end start
  function real opening_at(input real offset_s);
    real value, bottom_one, top_zero;
    int n;
    bottom_one = 1e9;
    top_zero = -1e9;
    for (n = 0; n < eye_count; n++) begin
      value = far_end(eye_time[n] + offset_s);
      if (eye_bit[n]) bottom_one = (value < bottom_one) ? value : bottom_one;
      else top_zero = (value > top_zero) ? value : top_zero;
    end
    return bottom_one - top_zero;
  endfunction

  // Eye of the last `count` launched bits whose far-end samples are all known. The phase runs from
  // half a UI before the bit's far-end start to half a UI after its end, in 4 ps steps, and the
  // height is refined in 1 ps steps about the best of them. The error-rate estimate takes each
  // bit at the best phase with the assumed noise and jitter.
  task automatic measure_eye(input int count, output real height, output real width_ui, output real log10_rate);
    localparam int STEPS = 25;
    real opening[0:2*STEPS];
    real value, best_value, best_offset, offset, left, right, sigma, slope, margin, largest, sum;
    real logs[0:BIT_RING-1];
    int first, last, n, p, best, ones;

    // the far end starts a bit half a UI before the pulse peak
    last = bit_total - 1;
    while (last >= 0 && bit_start(last) + peak_time + 1.5 * UI > launched_until) last--;
    first = last - count + 1;
    if (count < 2 || count > BIT_RING / 2 || first < oldest_bit() + BITS)
      $fatal(1, "model: no window of %0d launched bits for the eye", count);
    ones = 0;
    for (n = 0; n < count; n++) begin
      eye_time[n] = bit_start(first + n) + peak_time - UI / 2;
      eye_bit[n] = bit_value[(first + n) % BIT_RING];
      ones += eye_bit[n];
    end
    eye_count = count;
    eye_first = first;
    if (ones == 0 || ones == count) $fatal(1, "model: the eye window holds only ones or only zeros");

    // coarse scan
    best = 0;
    for (p = 0; p <= 2 * STEPS; p++) begin
      opening[p] = opening_at((p - STEPS / 2.0) * UI / STEPS);
      if (opening[p] > opening[best]) best = p;
    end

    // height about the best phase
    best_value = opening[best];
    best_offset = (best - STEPS / 2.0) * UI / STEPS;
    for (offset = best_offset - 3e-12; offset <= best_offset + 3.5e-12; offset += 1e-12) begin
      value = opening_at(offset);
      if (value > best_value) begin
        best_value = value;
        best_offset = offset;
      end
    end
    height = best_value;
    best_phase = best_offset;

    width_ui = 0;
    if (height > 0) begin
      p = best;
      while (p > 0 && opening[p - 1] > 0) p--;
      left = p - ((p > 0) ? opening[p] / (opening[p] - opening[p - 1]) : 0);
      p = best;
      while (p < 2 * STEPS && opening[p + 1] > 0) p++;
      right = p + ((p < 2 * STEPS) ? opening[p] / (opening[p] - opening[p + 1]) : 0);
      width_ui = (right - left) / STEPS;
    end

    // each bit's tail probability, averaged in the log domain
    largest = -1e9;
    for (n = 0; n < count; n++) begin
      value = far_end(eye_time[n] + best_offset);
      slope = (far_end(eye_time[n] + best_offset + 2.5e-12) - far_end(eye_time[n] + best_offset - 2.5e-12)) / 5e-12;
      margin = eye_bit[n] ? value : -value;
      sigma = $sqrt(noise_rms_v * noise_rms_v + slope * slope * jitter_rms_s * jitter_rms_s);
      logs[n] = (sigma > 0) ? log_tail(margin / sigma) : (margin > 0 ? -1e9 : 0);
      if (logs[n] > largest) largest = logs[n];
    end
    sum = 0;
    for (n = 0; n < count; n++) sum += $exp(logs[n] - largest);
    log10_rate = (largest + $ln(sum / count)) / $ln(10.0);
  endtask

  // Pad level at time_s: half of every launch level reached through its launch step. The pad's own
  // pole sits in the channel taps, so this is the launch step and not the pad's waveform.
  function real launch_half(input real time_s);
    int k, word, slot, index;
    real total, age, position, fraction, step;
    k = last_bit_before(time_s);
    if (k < 0) return 0;
    total = bit_level[k % BIT_RING];
    while (k >= 0) begin
      word = (k / BITS) % WORD_RING;
      slot = word_slot[word];
      age = time_s - boundary(k);
      if (age >= word_width[word] / 2) break;
      position = (age + word_width[word] / 2) / driver_shape_step_s;
      index = $rtoi(position);
      fraction = position - index;
      step = (index + 1 < shape_count[slot])
             ? shape[slot * MAX_SHAPE + index] * (1 - fraction) + shape[slot * MAX_SHAPE + index + 1] * fraction
             : 1.0;
      total += bit_step[k % BIT_RING] * (step - 1);
      k--;
    end
    return total / 2;
  endfunction

  // Writes the far end and the launch level about the eye window for +far_dump=PATH: one comment
  // line a bit (its far-end start, value and parity), then time, far end and launch/2 every step_s.
  task automatic dump_far(input string path, input real step_s, input real offset_s);
    int file, n;
    real time_s, stop_s;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model: cannot write the far-end dump %s", path);
    $fdisplay(file, "# far end and launch/2 (V differential), best phase %.4e s, pulse peak %.4e s", offset_s, peak_time);
    for (n = 0; n < eye_count; n++)
      $fdisplay(file, "# bit %0d %.6e %0d %0d", n, eye_time[n], eye_bit[n], (eye_first + n) % 2);
    // a PRBS7 period before the window as well, so that every bit is seen at both parities
    time_s = eye_time[0] - 127 * UI - peak_time - settle_time - 2 * UI;
    if (time_s < boundary(oldest_bit()) + settle_time + 2 * UI) time_s = boundary(oldest_bit()) + settle_time + 2 * UI;
    stop_s = eye_time[eye_count - 1] + 2 * UI;
    while (time_s <= stop_s) begin
      $fdisplay(file, "%.6e %.6e %.6e", time_s, far_end(time_s), launch_half(time_s));
      time_s += step_s;
    end
    $fclose(file);
  endtask

  // Prints the far-end eye over a PRBS7 window; the testbench calls it once data is running
  task automatic report_eye(input int count);
    real height, width_ui, log10_rate;
    string path;
    measure_eye(count, height, width_ui, log10_rate);
    if ($value$plusargs("far_dump=%s", path)) dump_far(path, 1e-12, best_phase);
    $display("eye_height_mv = %.3f", height * 1e3);
    $display("eye_width_ui = %.4f", width_ui);
    $display("eye_bits = %0d", count);
    $display("ber_estimate_log10 = %.2f", log10_rate);
    $display("assumed_noise_rms_mv = %.3f", noise_rms_v * 1e3);
    $display("assumed_jitter_rms_ps = %.3f", jitter_rms_s * 1e12);
    $display("model: the error-rate estimate assumes %.3f mV rms of noise and %.3f ps rms of jitter at the far end, neither of which comes from a simulation",
             noise_rms_v * 1e3, jitter_rms_s * 1e12);
  endtask

endmodule
