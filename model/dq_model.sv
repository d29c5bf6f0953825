// Real-number model of the eight read lanes, their DRAM ends and channel, and the shared ZQ; bursts come from task dram_read(lane_mask, start_ps, seed, data_bits).
//
// Plusargs:
//   +params=FILE            parameter file, name = value lines, arrays as name[i] = value (required)
//   +matched                no jitter, noise or offset
//   +no_pick                the bench drives sel itself, so every burst counts in the margin figures
//   +zq_open                the ZQ reference is open and the pin sits at VDDQ
//   +det_counts=2,3,4,...   forced count of low phases at each det_code in calibration, from code 0
//   +h1_window=LO,HI        decisions are error-free only for h1_code (signed) in LO..HI, and random outside
//   +model_seed=N           seed of the jitter, noise and offset draws (default 1)
//   +zq_only                the ZQ comparator alone, from a file of the legs, the ladder and vddq; clk2g must stay still
//
// deser_data bit 0 is always an even (clk_even) decision: each word holds the four (even, odd) pairs that
// entered the ph4 shift register in the last clk2g period, oldest first, as the receive path wires them.
//
// zq_comp is 1 when the compared node is above the reference in both swap positions, because swap2
// also exchanges the comparator outputs. The comparator offset changes sign with zq_swap.
`timescale 1ps / 1fs

module dq_model (
    input  logic             clk1g,
    input  logic             clk2g,
    input  logic [7:0][7:0]  ser_data,
    output logic [7:0][7:0]  deser_data,
    output logic [7:0][7:0]  capture,
    input  logic [7:0][7:0]  sel,
    input  logic [7:0]       rt_sel,
    input  logic [7:0]       edge_en,
    input  logic [7:0]       det_cal,
    input  logic [7:0]       odt_en,
    input  logic [7:0][3:0]  det_code,
    input  logic [7:0]       count_en,
    input  logic [7:0]       count_rst_n,
    output logic [7:0][2:0]  count_low,
    output logic [7:0]       count_high,
    input  logic [7:0][5:0]  edge_code,
    input  logic [7:0][5:0]  vref_code,
    input  logic [7:0][5:0]  h1_code,
    output logic             zq_comp,
    input  logic             zq_swap,
    input  logic             zq_select,
    input  logic [5:0]       zq_pd_code,
    input  logic [5:0]       zq_pu_code
);

    localparam real UI = 62.5;            // ps
    localparam real CLOCK = 125.0;        // 8 GHz phase period
    localparam real WORD = 500.0;         // clk2g period
    localparam real SPACING = CLOCK / 8.0;
    localparam real DRAM_OHM = 40.0;
    localparam real ZQ_REFERENCE_OHM = 240.0;
    localparam int  LANES = 8;
    localparam int  PREAMBLE = 96;
    localparam int  CHECKED_BITS = 127;  // one PRBS7 period after the preamble carries the figures
    localparam int  MAX_BITS = 96 + 127 * 10;
    localparam int  SLOTS = 2;            // bursts kept per lane, so a tail can overlap the next burst
    localparam int  MAX_PULSE = 1024;
    localparam int  RING = 64;

    // PARAMETERS
    real table_value[string];
    real vddq, idle_v, pulse_step, pulse_odt_ohm;
    int  pulse_points;
    real pulse[3][MAX_PULSE];             // victim, neighbour a, neighbour b
    real phase_position[8], capture_clock[8], even_position[8], odd_position[8];
    real slicer_delay, slicer_tau, slicer_swing, dfe_mux_delay;
    real slicer_offset_mean, slicer_offset_sigma, slicer_noise;
    real retime_setup, retime_hold, retime_clkq;
    real ph0o_position, ph4o_position;   // handover and ph4 shift clocks, after clk2g
    real edge_delay_rise, edge_delay_fall, edge_offset, capture_aperture, cal_delay;
    localparam int PULSE_WIDTHS = 7;
    real capture_pulse_width[PULSE_WIDTHS];  // swept widths of a low pulse into capture_ff
    real capture_pulse_start[PULSE_WIDTHS];  // latest start and earliest end of a caught pulse, against capture_clock
    real capture_pulse_end[PULSE_WIDTHS];
    real capture_pulse_narrowest;            // narrower pulses are swallowed
    real edge_pulse_rise[16], edge_pulse_fall[16];  // low time after a rising and a falling line, 0 where swallowed
    real cal_width[16];
    real count_delay_rise, count_delay_fall, count_gate_delay;  // line crossing and count_en to the counter clocks
    bit  cal_measured;                    // the detector's own pulse on the calibration clock, when characterised
    real pd_leg_ohm[64], pu_leg_ohm[64], ladder_tap[64], ladder_mid, tap_tau;
    real zq_offset_sigma;
    real rj_rms, sj_peak, sj_hz;

    // OVERRIDES
    bit  matched, zq_open, zq_only, forced_counts, forced_h1;
    int  det_counts[16];
    int  h1_low, h1_high;

    // STATE
    longint unsigned rng;
    real sj_phase;
    real slicer_offset[LANES][4];         // even hi, even lo, odd hi, odd lo
    real zq_offset;
    int  burst_count;

    real burst_start[LANES][SLOTS];
    int  burst_length[LANES][SLOTS];
    int  burst_seed[LANES][SLOTS];
    bit  burst_bits[LANES][SLOTS][3][MAX_BITS];
    int  newest[LANES];

    real tap_now[LANES][4];               // vref, vref_hi, vref_lo, vref_edge, each settling
    real tap_target[LANES][4];
    real tap_changed[LANES][4];
    real tap_from[LANES][4];

    bit  last_odd[LANES];
    int  lows_counted[LANES];
    int  highs_counted[LANES];
    bit  counting[LANES];
    real count_until[LANES];
    real first_low_ui[LANES];             // first low decision of the newest burst against its first bit's eye centre
    bit  first_low_seen[LANES];
    logic [15:0] first_bits[LANES];        // decisions from one UI ahead of the first bit, oldest in bit 0
    int  first_bits_count[LANES];
    real first_bits_ui[LANES];
    bit  ring_bit[LANES][RING];
    real ring_time[LANES][RING];
    bit  ring_odd[LANES][RING];
    int  ring_k[LANES][RING];
    bit  ring_rt[LANES][RING];
    int  ring_head[LANES];

    // figures kept for the bench
    int  x_inputs;
    int  pick_checked, pick_bad, pick_late, bursts_seen;
    real eye_centre;                      // line eye centre after the bit's launch
    real clk2g_edge;
    real margin_min[LANES];
    real lowest_one[LANES][2];            // per previous bit, at the sampling instants
    real highest_zero[LANES][2];
    int  margin_bits[LANES];
    real ber_sum_log;                     // log10 of the summed estimated error probability
    int  ber_bits;
    bit  edge_was_on[LANES];
    bit  pick_pending[LANES];
    bit  pick_good[LANES];                // margin and error figures count only bursts whose pick passed
    bit  no_pick;
    int  held_k[LANES];
    bit  moved[LANES];
    int  sel_moves;
    real offset_sum, offset_square_sum;   // picks that completed inside the preamble
    int  offset_count;                       // bursts whose sel changed between the pick and the last checked bit
    real pick_miss_time[$];
    int  pick_miss_lane[$];
    real pick_miss_offset[$];
    real pick_arrival[LANES];
    int  pick_failures_listed;

    // RANDOM NUMBERS
    function automatic real uniform();
        rng ^= rng << 13;
        rng ^= rng >> 7;
        rng ^= rng << 17;
        return real'(rng >> 11) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        if (u1 < 1e-300) u1 = 1e-300;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // PARAMETER FILE
    function automatic real need(input string name);
        if (!table_value.exists(name)) $fatal(1, "dq_model: parameter %s is missing", name);
        return table_value[name];
    endfunction

    function automatic string indexed(input string name, input int index);
        return $sformatf("%s[%0d]", name, index);
    endfunction

    task automatic read_parameters(input string path);
        int file, count;
        string line, name;
        real value;
        int equals;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "dq_model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            equals = -1;
            for (int i = 0; i < line.len(); i++) if (line[i] == "=") begin equals = i; break; end
            if (equals < 1) $fatal(1, "dq_model: unparsed line in %s: %s", path, line);
            name = trimmed(line.substr(0, equals - 1));
            count = $sscanf(line.substr(equals + 1, line.len() - 1), "%f", value);
            if (count != 1 || name.len() == 0) $fatal(1, "dq_model: unparsed line in %s: %s", path, line);
            table_value[name] = value;
        end
        $fclose(file);
    endtask

    function automatic string trimmed(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r")) last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    // Times in the file are in seconds and become ps here.
    function automatic real seconds(input string name);
        return need(name) * 1e12;
    endfunction

    task automatic load_zq_parameters();
        vddq = need("vddq");
        for (int c = 0; c < 64; c++) begin
            pd_leg_ohm[c] = need(indexed("pd_leg_ohm", c));
            pu_leg_ohm[c] = need(indexed("pu_leg_ohm", c));
            ladder_tap[c] = need(indexed("ladder_tap_v", c));
        end
        ladder_mid = need("ladder_mid_v");
        zq_offset_sigma = need("zq_offset_sigma_v");
    endtask

    task automatic load_parameters();
        string names[3];
        names = '{"pulse_victim", "pulse_neighbour_a", "pulse_neighbour_b"};
        idle_v = need("line_idle_v");
        pulse_step = seconds("pulse_step_s");
        pulse_odt_ohm = need("pulse_odt_ohm");
        pulse_points = int'(need("pulse_points"));
        if (pulse_points < 8 || pulse_points > MAX_PULSE) $fatal(1, "dq_model: pulse_points %0d out of range", pulse_points);
        for (int line = 0; line < 3; line++)
            for (int i = 0; i < pulse_points; i++) pulse[line][i] = need(indexed(names[line], i));
        for (int i = 0; i < 8; i++) begin
            phase_position[i] = seconds(indexed("phase_position_s", i));
            capture_clock[i] = seconds(indexed("capture_clock_s", i));
            even_position[i] = seconds(indexed("clk_even_position_s", i));
            odd_position[i] = seconds(indexed("clk_odd_position_s", i));
        end
        slicer_delay = seconds("slicer_delay_s");
        slicer_tau = seconds("slicer_tau_s");
        slicer_swing = need("slicer_overdrive_v");
        dfe_mux_delay = seconds("dfe_mux_delay_s");
        slicer_offset_mean = need("slicer_offset_mean_v");
        slicer_offset_sigma = need("slicer_offset_sigma_v");
        slicer_noise = need("slicer_noise_v");
        retime_setup = seconds("retime_setup_s");
        retime_hold = seconds("retime_hold_s");
        retime_clkq = seconds("retime_clkq_s");
        ph0o_position = seconds("ph0o_position_s");
        ph4o_position = seconds("ph4o_position_s");
        edge_delay_rise = seconds("edge_delay_rise_s");
        edge_delay_fall = seconds("edge_delay_fall_s");
        edge_offset = need("edge_offset_v");
        for (int c = 0; c < 16; c++) begin
            edge_pulse_rise[c] = seconds(indexed("edge_pulse_rise_s", c));
            edge_pulse_fall[c] = seconds(indexed("edge_pulse_fall_s", c));
        end
        capture_aperture = seconds("capture_aperture_s");
        count_delay_rise = seconds("count_delay_rise_s");
        count_delay_fall = seconds("count_delay_fall_s");
        count_gate_delay = seconds("count_gate_delay_s");
        for (int i = 0; i < PULSE_WIDTHS; i++) begin
            capture_pulse_width[i] = seconds(indexed("capture_pulse_width_s", i));
            capture_pulse_start[i] = seconds(indexed("capture_pulse_start_s", i));
            capture_pulse_end[i] = seconds(indexed("capture_pulse_end_s", i));
        end
        capture_pulse_narrowest = seconds("capture_pulse_narrowest_s");
        cal_measured = table_value.exists("cal_pulse_s[0]");
        if (cal_measured) for (int c = 0; c < 16; c++) cal_width[c] = seconds(indexed("cal_pulse_s", c));
        // ph_cal is clk_even, so the calibration edges follow phase k through the mux and the detector
        cal_delay = seconds("cal_delay_s");
        tap_tau = seconds("tap_tau_s");
        rj_rms = seconds("jitter_rj_rms_s");
        sj_peak = seconds("jitter_sj_peak_s");
        sj_hz = need("jitter_sj_hz");
    endtask

    function automatic void parse_overrides();
        string text;
        int seed;
        matched = $test$plusargs("matched");
        no_pick = $test$plusargs("no_pick");
        zq_open = $test$plusargs("zq_open");
        seed = 1;
        void'($value$plusargs("model_seed=%d", seed));
        rng = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        forced_counts = 0;
        for (int c = 0; c < 16; c++) det_counts[c] = 0;
        if ($value$plusargs("det_counts=%s", text)) begin
            int value, code, start;
            forced_counts = 1;
            code = 0;
            start = 0;
            for (int i = 0; i <= text.len(); i++) begin
                if (i == text.len() || text[i] == ",") begin
                    if ($sscanf(text.substr(start, i - 1), "%d", value) != 1 || code > 15)
                        $fatal(1, "dq_model: unparsed +det_counts=%s", text);
                    det_counts[code] = value;
                    code++;
                    start = i + 1;
                end
            end
        end
        forced_h1 = 0;
        if ($value$plusargs("h1_window=%s", text)) begin
            if ($sscanf(text, "%d,%d", h1_low, h1_high) != 2) $fatal(1, "dq_model: unparsed +h1_window=%s", text);
            forced_h1 = 1;
        end
    endfunction

    // EQUATIONS
    function automatic real pulse_at(input int line, input real tau);
        real position, fraction;
        int index;
        position = tau / pulse_step;
        if (position < 0.0) return 0.0;
        index = int'($floor(position));
        if (index >= pulse_points - 1) return 0.0;
        fraction = position - real'(index);
        return pulse[line][index] * (1.0 - fraction) + pulse[line][index + 1] * fraction;
    endfunction

    function automatic real odt_ohm();
        return leg_impedance(1, zq_pu_code) / 6.0;
    endfunction

    // The measured pulses hold for the ODT they were taken with. Another ODT scales the swing
    // as R / (R + 40) of a DRAM pull-down against it, and ODT off gives the unloaded swing.
    function automatic real swing_scale(input int lane);
        real gain_now, gain_measured;
        gain_measured = pulse_odt_ohm / (pulse_odt_ohm + DRAM_OHM);
        gain_now = odt_en[lane] ? odt_ohm() / (odt_ohm() + DRAM_OHM) : 1.0;
        return gain_now / gain_measured;
    endfunction

    // Sum of the pulse responses of every low bit of the victim and both neighbours.
    function automatic real pulse_response_sum(input int lane, input real t);
        real sum, tau;
        int newest_bit, oldest_bit;
        sum = 0.0;
        for (int slot = 0; slot < SLOTS; slot++) begin
            if (burst_length[lane][slot] == 0) continue;
            tau = t - burst_start[lane][slot];
            if (tau < 0.0) continue;
            newest_bit = int'($floor(tau / UI));
            oldest_bit = newest_bit - int'($ceil(pulse_points * pulse_step / UI));
            if (oldest_bit < 0) oldest_bit = 0;
            if (newest_bit >= burst_length[lane][slot]) newest_bit = burst_length[lane][slot] - 1;
            for (int line = 0; line < 3; line++)
                for (int n = oldest_bit; n <= newest_bit; n++)
                    if (!burst_bits[lane][slot][line][n]) sum += pulse_at(line, tau - n * UI);
        end
        return sum;
    endfunction

    function automatic real line_voltage(input int lane, input real t);
        return idle_v + swing_scale(lane) * pulse_response_sum(lane, t);
    endfunction

    function automatic int ladder_code(input int code);
        return code < 0 ? 0 : (code > 63 ? 63 : code);
    endfunction

    function automatic real ladder_tap_v(input int code);
        return ladder_tap[ladder_code(code)];
    endfunction

    // Tap mux output at time t, settling from its last value after a code change.
    function automatic real tap_voltage(input int lane, input int tap, input real t);
        real age;
        age = t - tap_changed[lane][tap];
        if (age < 0.0) age = 0.0;
        return tap_target[lane][tap] + (tap_from[lane][tap] - tap_target[lane][tap]) * $exp(-age / tap_tau);
    endfunction

    function automatic void set_tap(input int lane, input int tap, input real volts, input real t);
        if (volts == tap_target[lane][tap]) return;
        tap_from[lane][tap] = tap_voltage(lane, tap, t);
        tap_target[lane][tap] = volts;
        tap_changed[lane][tap] = t;
    endfunction

    function automatic int signed_h1(input int lane);
        return h1_code[lane][5] ? int'(h1_code[lane]) - 64 : int'(h1_code[lane]);
    endfunction

    function automatic real leg_impedance(input bit pull_up, input int code);
        return pull_up ? pu_leg_ohm[code] : pd_leg_ohm[code];
    endfunction

    // StrongARM: sign of the overdrive, resolved after a delay that grows as the overdrive shrinks.
    function automatic bit slicer_decision(input real line_v, input real threshold, input real offset, input real noise);
        return (line_v + noise - threshold - offset) > 0.0;
    endfunction

    function automatic real slicer_resolve(input real overdrive);
        real size;
        size = overdrive < 0.0 ? -overdrive : overdrive;
        if (size < 1e-9) size = 1e-9;
        if (size >= slicer_swing) return slicer_delay;
        return slicer_delay + slicer_tau * $ln(slicer_swing / size);
    endfunction

    function automatic real sinusoidal_jitter(input real t);
        if (matched) return 0.0;
        return sj_peak * $sin(6.283185307179586 * sj_hz * t * 1e-12 + sj_phase);
    endfunction

    function automatic real random_jitter();
        if (matched) return 0.0;
        return rj_rms * gauss();
    endfunction

    function automatic real wrap(input real value, input real period);
        return value - period * $floor(value / period);
    endfunction

    function automatic int sel_phase(input int lane);
        for (int i = 0; i < 8; i++) if (sel[lane] == (8'd1 << i)) return i;
        return -1;
    endfunction

    // Catch flop on the other half's clock: a decision later than its setup time before that edge is lost.
    function automatic real retime_window(input int k, input bit odd);
        real here, there;
        here = odd ? odd_position[k] : even_position[k];
        there = odd ? even_position[k] : odd_position[k];
        return wrap(there - here - 1.0, CLOCK) + 1.0 - retime_setup;
    endfunction

    // Handover from the catch flop to ph0o or ph4o: the flop's output must not change inside the window of the edge.
    function automatic bit handover_ok(input int k, input bit rt, input bit odd);
        real change, edge_at, gap;
        change = (odd ? even_position[k] : odd_position[k]) + retime_clkq;
        edge_at = (rt ^ odd) ? ph4o_position : ph0o_position;
        gap = wrap(change - edge_at, CLOCK);
        return gap > retime_hold && gap < CLOCK - retime_setup;
    endfunction

    // Edge detector: low for its pulse width after each edge at its output.
    function automatic real detector_pulse(input int lane, input bit rising);
        return rising ? edge_pulse_rise[det_code[lane]] : edge_pulse_fall[det_code[lane]];
    endfunction

    function automatic real cal_pulse(input int lane);
        real width;
        if (forced_counts) return (real'(det_counts[det_code[lane]])) * SPACING;
        if (cal_measured) return cal_width[det_code[lane]];
        width = wrap((edge_pulse_rise[det_code[lane]] + edge_pulse_fall[det_code[lane]]) / 2.0, CLOCK);
        return width < CLOCK - width ? width : CLOCK - width;
    endfunction

    // Crossings of the line against vref_edge plus the amplifier offset, direction 1 for rising.
    int  crossing_count;
    real crossing_time[64];
    bit  crossing_rise[64];

    function automatic void edge_crossings(input int lane, input real from, input real to);
        real threshold, step, t, v_before, v_now, low, high, v_low, v_mid, middle;
        crossing_count = 0;
        threshold = tap_voltage(lane, 3, from) + edge_offset;
        step = SPACING;
        v_before = line_voltage(lane, from) - threshold;
        for (t = from + step; t <= to + 1e-9; t += step) begin
            v_now = line_voltage(lane, t) - threshold;
            if ((v_before > 0.0) != (v_now > 0.0) && crossing_count < 64) begin
                low = t - step;
                high = t;
                v_low = v_before;
                for (int i = 0; i < 5; i++) begin
                    middle = (low + high) / 2.0;
                    v_mid = line_voltage(lane, middle) - threshold;
                    if ((v_mid > 0.0) == (v_low > 0.0)) begin low = middle; v_low = v_mid; end
                    else high = middle;
                end
                v_mid = line_voltage(lane, high) - threshold;
                crossing_time[crossing_count] = low + (high - low) * v_low / (v_low - v_mid);
                crossing_rise[crossing_count] = v_now > 0.0;
                crossing_count++;
            end
            v_before = v_now;
        end
    endfunction

    // A capture flop sampling at t catches a low pulse from close to close + width when the pulse starts
    // no later than t + start(width) and ends no earlier than t + end(width). Both limits come from the
    // characterisation's sweep of low pulses, interpolated between its widths; a pulse narrower than the
    // narrowest one caught there is swallowed. The sweep's 1.5 ps steps only bound the limits, so the
    // model draws no random bit near them and leaves the scatter to the jitter.
    function automatic bit pulse_caught(input real t, input real close, input real width);
        real start_limit, end_limit, share;
        int i;
        if (width < capture_pulse_narrowest) return 0;
        // the last swept width at or below this one, from the narrowest caught
        i = 0;
        while (i < PULSE_WIDTHS - 1 && capture_pulse_width[i] < capture_pulse_narrowest) i++;
        while (i < PULSE_WIDTHS - 1 && capture_pulse_width[i + 1] <= width) i++;
        start_limit = capture_pulse_start[i];
        end_limit = capture_pulse_end[i];
        if (i < PULSE_WIDTHS - 1) begin
            share = (width - capture_pulse_width[i]) / (capture_pulse_width[i + 1] - capture_pulse_width[i]);
            start_limit += share * (capture_pulse_start[i + 1] - capture_pulse_start[i]);
            end_limit += share * (capture_pulse_end[i + 1] - capture_pulse_end[i]);
        end
        return close <= t + start_limit && close + width >= t + end_limit;
    endfunction

    // Level of the detector output at one capture instant. A swallowed pulse has no edges.
    function automatic bit capture_snapshot_bit(input int lane, input real t, input bit cal);
        real start, width, close;
        bit low;
        int k;
        low = 0;
        if (cal) begin
            width = cal_pulse(lane);
            k = sel_phase(lane);
            if (k < 0) k = 0;
            // ph_cal and the capture clocks come from the same phases, so the calibration edges carry
            // the capture instants' sinusoidal wander and only the random jitter is left between them.
            start = t - wrap(t - (clk2g_edge + even_position[k] + cal_delay + sinusoidal_jitter(t)), UI);
            for (int n = -1; n < 3; n++) begin
                close = start - n * UI;
                if (width > 0.0 && pulse_caught(t, close, width)) low = 1;
            end
        end else begin
            for (int i = 0; i < crossing_count; i++) begin
                width = detector_pulse(lane, crossing_rise[i]);
                close = crossing_time[i] + (crossing_rise[i] ? edge_delay_rise : edge_delay_fall);
                if (width > 0.0 && pulse_caught(t, close, width)) low = 1;
            end
        end
        return !low;
    endfunction

    // LINE SOURCES
    function automatic void prbs7(input int seed, input int count, input int lane, input int slot, input int line, input int first);
        int state;
        state = seed & 127;
        if (state == 0) state = 1;
        for (int i = 0; i < count; i++) begin
            bit next;
            next = ((state >> 6) ^ (state >> 5)) & 1;
            state = ((state << 1) | next) & 127;
            burst_bits[lane][slot][line][first + i] = next;
        end
    endfunction

    function automatic int derived_seed(input int seed, input int salt);
        int value;
        value = (seed * 37 + salt * 53 + 11) % 127;
        if (value < 0) value += 127;
        return value + 1;
    endfunction

    task automatic dram_read_seeds(input int lane_mask, input real start_ps, input int seed,
                                   input int aggressor_a, input int aggressor_b, input int data_bits);
        int slot, length;
        length = PREAMBLE + data_bits;
        if (length > MAX_BITS) $fatal(1, "dq_model: a burst of %0d data bits is longer than the model holds", data_bits);
        for (int lane = 0; lane < LANES; lane++) begin
            if (!lane_mask[lane]) continue;
            slot = (newest[lane] + 1) % SLOTS;
            newest[lane] = slot;
            burst_start[lane][slot] = start_ps;
            burst_length[lane][slot] = length;
            burst_seed[lane][slot] = seed;
            for (int i = 0; i < PREAMBLE; i++) burst_bits[lane][slot][0][i] = i % 2;
            prbs7(seed, data_bits, lane, slot, 0, PREAMBLE);
            prbs7(aggressor_a, length, lane, slot, 1, 0);
            prbs7(aggressor_b, length, lane, slot, 2, 0);
            if (pick_pending[lane]) begin
                // the previous burst never saw edge_en fall
                pick_checked++;
                pick_bad++;
                pick_miss_time.push_back(burst_start[lane][(slot + SLOTS - 1) % SLOTS]);
                pick_miss_lane.push_back(lane);
                pick_miss_offset.push_back(1.0);
            end
            pick_pending[lane] = 1;
            pick_good[lane] = 0;
            first_low_seen[lane] = 0;
            first_low_ui[lane] = 1.0e6;
            first_bits_count[lane] = 0;
            first_bits[lane] = '0;
            pick_arrival[lane] = start_ps;
        end
        bursts_seen++;
    endtask

    task automatic dram_read(input int lane_mask, input real start_ps, input int seed, input int data_bits);
        dram_read_seeds(lane_mask, start_ps, seed, derived_seed(seed, 1), derived_seed(seed, 2), data_bits);
    endtask

    function automatic bit burst_data_bit(input int lane, input int slot, input int n, output bit value);
        if (n < PREAMBLE || n >= burst_length[lane][slot]) return 0;
        value = burst_bits[lane][slot][0][n];
        return 1;
    endfunction

    // EYE CENTRE of a lone data bit, from the victim pulse: middle of the delays where the pulse
    // stays above half its peak, the usual centre of an eye that is open about its peak.
    function automatic real find_eye_centre();
        int peak;
        real peak_v, first, last;
        peak = 0;
        for (int i = 0; i < pulse_points; i++) if (-pulse[0][i] > -pulse[0][peak]) peak = i;
        peak_v = -pulse[0][peak];
        first = 0.0;
        last = 0.0;
        for (int i = peak; i >= 0; i--) if (-pulse[0][i] < peak_v / 2.0) begin first = (i + 0.5) * pulse_step; break; end
        for (int i = peak; i < pulse_points; i++) if (-pulse[0][i] < peak_v / 2.0) begin last = (i - 0.5) * pulse_step; break; end
        return (first + last) / 2.0;
    endfunction

    // Picked sampling instant less the eye centre, in UI, for the lane's newest burst.
    function automatic real pick_offset_ui(input int lane, input int k);
        real instant;
        instant = clk2g_edge + even_position[k];
        return wrap((instant - (burst_start[lane][newest[lane]] + eye_centre)) / UI + 0.5, 1.0) - 0.5;
    endfunction

    // Q function as log10, for the error estimate.
    function automatic real log10_q(input real x);
        real q;
        if (x < 5.0) begin
            // Abramowitz and Stegun 7.1.26 on erfc
            real z, t, erfc;
            z = (x < 0.0 ? -x : x) / 1.4142135623730951;
            t = 1.0 / (1.0 + 0.3275911 * z);
            erfc = t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429)))) * $exp(-z * z);
            q = x < 0.0 ? 1.0 - erfc / 2.0 : erfc / 2.0;
            return $log10(q);
        end
        return (-x * x / 2.0) / 2.302585092994046 - $log10(x * 2.5066282746310002);
    endfunction

    function automatic real log10_add(input real a, input real b);
        real high, low;
        high = a > b ? a : b;
        low = a > b ? b : a;
        if (high - low > 30.0) return high;
        return high + $log10(1.0 + $pow(10.0, low - high));
    endfunction

    // SLICERS, DFE AND DESERIALISER
    // The sampling instants of one clk2g period in time order, even ones at phase k and odd ones at k + 4.
    real instant_time[8];
    bit  instant_odd[8];

    function automatic void sampling_instants(input int k, input real from);
        real first_even, first_odd, swap_time;
        bit swap_odd;
        first_even = from + wrap(even_position[k], CLOCK);
        first_odd = from + wrap(odd_position[k], CLOCK);
        for (int j = 0; j < 4; j++) begin
            instant_time[2 * j] = first_even + CLOCK * j;
            instant_odd[2 * j] = 0;
            instant_time[2 * j + 1] = first_odd + CLOCK * j;
            instant_odd[2 * j + 1] = 1;
        end
        for (int i = 1; i < 8; i++)
            for (int j = i; j > 0 && instant_time[j - 1] > instant_time[j]; j--) begin
                swap_time = instant_time[j]; instant_time[j] = instant_time[j - 1]; instant_time[j - 1] = swap_time;
                swap_odd = instant_odd[j]; instant_odd[j] = instant_odd[j - 1]; instant_odd[j - 1] = swap_odd;
            end
    endfunction

    function automatic void slice_lane(input int lane, input real from);
        int k, n, slot;
        real nominal, wander, instant, v, threshold, offset, noise, decided_at, margin, slope, sigma, v_wander;
        bit odd, decision, hi_bit, lo_bit, previous, wrong, expected, sent_before;
        k = sel_phase(lane);
        if (k < 0) k = 0;
        sampling_instants(k, from);
        for (int i = 0; i < 8; i++) begin
            nominal = instant_time[i];
            odd = instant_odd[i];
            wander = sinusoidal_jitter(nominal);
            instant = nominal + wander + random_jitter();
            v = line_voltage(lane, instant);
            noise = matched ? 0.0 : slicer_noise * gauss();
            hi_bit = slicer_decision(v, tap_voltage(lane, 1, instant), offset_of(lane, odd, 1), noise);
            lo_bit = slicer_decision(v, tap_voltage(lane, 2, instant), offset_of(lane, odd, 0), noise);
            previous = last_odd[lane];
            decision = previous ? hi_bit : lo_bit;

            // late decisions and handover holes
            threshold = tap_voltage(lane, previous ? 1 : 2, instant);
            decided_at = slicer_resolve(v + noise - threshold - offset_of(lane, odd, previous)) + dfe_mux_delay;
            wrong = decided_at > retime_window(k, odd) || !handover_ok(k, rt_sel[lane], odd);
            decision ^= wrong;

            // bit n of the newest burst is the one whose eye holds this instant
            slot = newest[lane];
            n = int'($floor((nominal - burst_start[lane][slot] - eye_centre) / UI + 0.5));
            if (burst_length[lane][slot] != 0 && burst_data_bit(lane, slot, n, expected) && n < PREAMBLE + CHECKED_BITS) begin
                sent_before = burst_bits[lane][slot][0][n - 1];
                if (forced_h1) begin
                    if (signed_h1(lane) >= h1_low && signed_h1(lane) <= h1_high) decision = expected;
                    else decision = uniform() < 0.5;
                end else if (no_pick || pick_good[lane]) begin
                    // A missed pick is counted by the pick check, not in the margin.
                    // Vertical margin against the bit really sent before, with jitter and no offset or noise
                    threshold = tap_voltage(lane, sent_before ? 1 : 2, instant);
                    margin = (expected ? 1.0 : -1.0) * (v - threshold);
                    if (margin < margin_min[lane]) margin_min[lane] = margin;
                    if (expected && v < lowest_one[lane][sent_before]) lowest_one[lane][sent_before] = v;
                    if (!expected && v > highest_zero[lane][sent_before]) highest_zero[lane][sent_before] = v;
                    margin_bits[lane]++;

                    // Gaussian tail: noise and random jitter through the slope, at the offset and sinusoidal jitter drawn
                    if (!matched) begin
                        v_wander = line_voltage(lane, nominal + wander);
                        slope = line_voltage(lane, nominal + wander + 0.5) - line_voltage(lane, nominal + wander - 0.5);
                        sigma = $sqrt(slicer_noise * slicer_noise + slope * slope * rj_rms * rj_rms);
                        margin = (expected ? 1.0 : -1.0) * (v_wander - threshold - offset_of(lane, odd, sent_before));
                        ber_sum_log = log10_add(ber_sum_log, log10_q(margin / sigma));
                        ber_bits++;
                    end
                end
            end

            if (first_bits_count[lane] < 16 && nominal >= burst_start[lane][newest[lane]] + eye_centre - UI) begin
                if (first_bits_count[lane] == 0) first_bits_ui[lane] = (nominal - burst_start[lane][newest[lane]] - eye_centre) / UI;
                first_bits[lane][first_bits_count[lane]] = decision;
                first_bits_count[lane]++;
            end
            if (!decision && !first_low_seen[lane] && nominal > burst_start[lane][newest[lane]]) begin
                first_low_seen[lane] = 1;
                first_low_ui[lane] = (nominal - burst_start[lane][newest[lane]] - eye_centre) / UI;
            end

            last_odd[lane] = decision;
            ring_bit[lane][ring_head[lane]] = decision;
            ring_time[lane][ring_head[lane]] = nominal;
            ring_odd[lane][ring_head[lane]] = odd;
            ring_k[lane][ring_head[lane]] = k;
            ring_rt[lane][ring_head[lane]] = rt_sel[lane];
            ring_head[lane] = (ring_head[lane] + 1) % RING;
        end
    endfunction

    function automatic real offset_of(input int lane, input bit odd, input bit high);
        if (matched) return 0.0;
        return slicer_offset[lane][(odd ? 2 : 0) + (high ? 0 : 1)];
    endfunction

    // Time at which an even decision sampled at t enters the first ph4o shift stage: caught on clk_odd,
    // handed to ph4o directly (rt_sel = 1) or through ph0o, then loaded on the next ph4o edge.
    function automatic real next_edge(input real position, input real after);
        return after + wrap(position - after, CLOCK);
    endfunction

    function automatic real shift_entry(input real t, input int k, input bit rt);
        real caught, handed;
        caught = next_edge(odd_position[k], t + 1.0) + retime_clkq;
        handed = next_edge(rt ? ph4o_position : ph0o_position, caught + retime_setup);
        return next_edge(ph4o_position, handed + 1.0);
    endfunction

    // DESERIALISER: the word loaded by clk2g holds the four (even, odd) pairs that entered the ph4
    // shift register in the last clk2g period, oldest first, so bit 0 is always an even decision.
    function automatic logic [7:0] deser_word(input int lane, input real from, input real to);
        logic [7:0] word;
        real entry, found[4];
        bit  even_bit[4], odd_bit[4];
        int  count, index, partner;
        count = 0;
        for (int i = 0; i < RING; i++) begin
            index = (ring_head[lane] + i) % RING;
            if (ring_odd[lane][index] || ring_time[lane][index] < -1e29) continue;
            entry = clk2g_edge + shift_entry(ring_time[lane][index] - clk2g_edge, ring_k[lane][index], ring_rt[lane][index]);
            if (entry <= from || entry > to || count == 4) continue;
            partner = (index + 1) % RING;
            found[count] = entry;
            if (!ring_odd[lane][partner] || ring_time[lane][partner] <= ring_time[lane][index]
                || ring_time[lane][partner] > ring_time[lane][index] + CLOCK) partner = index;
            even_bit[count] = ring_bit[lane][index];
            odd_bit[count] = partner != index ? ring_bit[lane][partner] : 1'b1;
            count++;
        end
        word = 8'hff;
        for (int j = 0; j < count; j++) begin
            word[2 * j] = even_bit[j];
            word[2 * j + 1] = odd_bit[j];
        end
        return word;
    endfunction

    // CAPTURE FLOPS
    // The snapshot due at the next clk2g edge holds each flop's last sample before that edge.
    function automatic logic [7:0] capture_word(input int lane, input real next_edge);
        logic [7:0] word;
        real instant, earliest;
        bit cal;
        cal = det_cal[lane];
        if (!edge_en[lane] && !cal) return 8'hff;
        earliest = next_edge - CLOCK - 2.0 * rj_rms - sj_peak;
        if (!cal) edge_crossings(lane, earliest - (edge_delay_rise > edge_delay_fall ? edge_delay_rise : edge_delay_fall)
                                 - (detector_pulse(lane, 1) > detector_pulse(lane, 0) ? detector_pulse(lane, 1) : detector_pulse(lane, 0))
                                 - capture_aperture, next_edge);
        for (int i = 0; i < 8; i++) begin
            instant = next_edge - wrap(-capture_clock[i] - 0.001, CLOCK) - 0.001;
            instant = instant + sinusoidal_jitter(instant) + random_jitter();
            word[i] = capture_snapshot_bit(lane, instant, cal);
        end
        return word;
    endfunction

    // ARRIVAL COUNTERS
    // Both gate outputs follow count_en through the same gate, so a window runs from one gate edge to the
    // next and carries the clock's jitter at each end. The first period of a window shares nothing with
    // the last one, and later periods start where the previous one ended, so no crossing is counted twice.
    function automatic void count_period(input int lane, input real now);
        real start, stop, threshold, counted_at, latest;
        if (!count_rst_n[lane]) begin
            lows_counted[lane] = 0;
            highs_counted[lane] = 0;
            counting[lane] = 0;
            return;
        end
        if (!count_en[lane] || !edge_en[lane]) begin
            counting[lane] = 0;
            return;
        end
        if (counting[lane]) begin
            start = count_until[lane];
        end else begin
            start = now + count_gate_delay + sinusoidal_jitter(now) + random_jitter();
            // the amplifier output is high on the idle line, so opening the gate clocks the high counter once
            threshold = tap_voltage(lane, 3, start) + edge_offset;
            if (line_voltage(lane, start) > threshold) highs_counted[lane]++;
        end
        stop = now + WORD + count_gate_delay + sinusoidal_jitter(now + WORD) + random_jitter();
        // The scan starts on a fixed grid, so a crossing near the end of one period has the same
        // interpolated time when the next period scans it again.
        latest = count_delay_rise > count_delay_fall ? count_delay_rise : count_delay_fall;
        edge_crossings(lane, SPACING * $floor((start - latest) / SPACING - 1.0), stop);
        for (int i = 0; i < crossing_count; i++) begin
            counted_at = crossing_time[i] + (crossing_rise[i] ? count_delay_rise : count_delay_fall);
            if (counted_at > start && counted_at <= stop) begin
                if (crossing_rise[i]) highs_counted[lane]++;
                else lows_counted[lane]++;
            end
        end
        count_until[lane] = stop;
        counting[lane] = 1;
    endfunction

    // ZQ
    function automatic real zq_node();
        real pd;
        pd = leg_impedance(0, zq_pd_code);
        if (zq_select) return vddq * pd / (pd + leg_impedance(1, zq_pu_code));
        if (zq_open) return vddq;
        return vddq * pd / (pd + ZQ_REFERENCE_OHM);
    endfunction

    // PICK CHECK: once edge_en falls, k must sit within 0.3 UI of the eye centre, inside the preamble.

    function automatic void check_pick(input int lane, input real now);
        int k;
        real offset;
        bit late;
        k = sel_phase(lane);
        offset = k < 0 ? 1.0 : pick_offset_ui(lane, k);
        late = now > burst_start[lane][newest[lane]] + PREAMBLE * UI || now < burst_start[lane][newest[lane]];
        pick_checked++;
        if (late) pick_late++;
        pick_good[lane] = !(k < 0 || late || offset > 0.3 || offset < -0.3);
        if (k >= 0 && !late) begin
            offset_sum += offset;
            offset_square_sum += offset * offset;
            offset_count++;
        end
        held_k[lane] = k;
        moved[lane] = 0;
        if (!pick_good[lane]) begin
            pick_bad++;
            pick_miss_time.push_back(burst_start[lane][newest[lane]]);
            pick_miss_lane.push_back(lane);
            pick_miss_offset.push_back(offset);
        end
    endfunction

    // START
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "dq_model: no +params=FILE");
        read_parameters(path);
        zq_only = $test$plusargs("zq_only");
        load_zq_parameters();
        if (!zq_only) load_parameters();
        parse_overrides();
        sj_phase = 6.283185307179586 * uniform();
        for (int lane = 0; lane < LANES; lane++) begin
            for (int s = 0; s < 4; s++) slicer_offset[lane][s] = slicer_offset_mean + slicer_offset_sigma * gauss();
            for (int tap = 0; tap < 4; tap++) begin
                tap_target[lane][tap] = ladder_tap[32];
                tap_from[lane][tap] = ladder_tap[32];
                tap_changed[lane][tap] = 0.0;
            end
            for (int slot = 0; slot < SLOTS; slot++) burst_length[lane][slot] = 0;
            newest[lane] = 0;
            ring_head[lane] = 0;
            for (int i = 0; i < RING; i++) ring_time[lane][i] = -1e30;
            margin_min[lane] = 1e9;
            margin_bits[lane] = 0;
            edge_was_on[lane] = 0;
            pick_pending[lane] = 0;
            lows_counted[lane] = 0;
            highs_counted[lane] = 0;
            counting[lane] = 0;
            for (int b = 0; b < 2; b++) begin
                lowest_one[lane][b] = 1e9;
                highest_zero[lane][b] = -1e9;
            end
        end
        zq_offset = zq_offset_sigma * gauss();
        eye_centre = zq_only ? 0.0 : find_eye_centre();
        ber_sum_log = -1000.0;
        deser_data = '1;
        capture = '1;
        count_low = '0;
        count_high = '0;
        zq_comp = 1'b0;
    end

    // CLK2G: sample the next period, deliver the word and snapshot due at the next edge
    always @(posedge clk2g) begin
        real now;
        if (zq_only) $fatal(1, "dq_model: +zq_only models the ZQ comparator alone, but clk2g toggled");
        now = $realtime;
        clk2g_edge = now;
        for (int lane = 0; lane < LANES; lane++) begin
            if ($isunknown({sel[lane], rt_sel[lane], edge_en[lane], det_cal[lane], odt_en[lane], det_code[lane], count_en[lane], count_rst_n[lane],
                            edge_code[lane], vref_code[lane], h1_code[lane], ser_data[lane]})) x_inputs++;
            set_tap(lane, 0, ladder_tap_v(vref_code[lane]), now);
            set_tap(lane, 1, ladder_tap_v(int'(vref_code[lane]) + signed_h1(lane)), now);
            set_tap(lane, 2, ladder_tap_v(int'(vref_code[lane]) - signed_h1(lane)), now);
            set_tap(lane, 3, ladder_tap_v(edge_code[lane]), now);
            slice_lane(lane, now);
            count_period(lane, now);
            count_low[lane] <= 3'(lows_counted[lane]);
            count_high[lane] <= highs_counted[lane][0];
            deser_data[lane] <= deser_word(lane, now, now + WORD);
            capture[lane] <= capture_word(lane, now + WORD);
            if (!pick_pending[lane] && pick_good[lane] && !moved[lane] && sel_phase(lane) != held_k[lane]
                && now < burst_start[lane][newest[lane]] + (PREAMBLE + CHECKED_BITS) * UI + 2 * WORD) begin
                moved[lane] = 1;
                sel_moves++;
            end
            if (edge_was_on[lane] && !edge_en[lane] && !det_cal[lane] && pick_pending[lane]) begin
                check_pick(lane, now);
                pick_pending[lane] = 0;
            end
            edge_was_on[lane] = edge_en[lane];
        end
    end

    // CLK1G: the ZQ comparator
    always @(posedge clk1g) begin
        real offset;
        if ($isunknown({zq_swap, zq_select, zq_pd_code, zq_pu_code})) x_inputs++;
        offset = matched ? 0.0 : (zq_swap ? -zq_offset : zq_offset);
        zq_comp <= (zq_node() - ladder_mid + offset) > 0.0;
    end

    // FIGURES
    // A burst still waiting for its pick counts as a miss.
    function automatic void settle_picks();
        for (int lane = 0; lane < LANES; lane++)
            if (pick_pending[lane] && $realtime > burst_start[lane][newest[lane]] + PREAMBLE * UI) begin
                pick_checked++;
                pick_bad++;
                pick_miss_time.push_back(burst_start[lane][newest[lane]]);
                pick_miss_lane.push_back(lane);
                pick_miss_offset.push_back(1.0);
                pick_pending[lane] = 0;
            end
    endfunction

    function automatic void clear_figures();
        pick_checked = 0;
        pick_bad = 0;
        pick_late = 0;
        bursts_seen = 0;
        sel_moves = 0;
        offset_sum = 0.0;
        offset_square_sum = 0.0;
        offset_count = 0;
        pick_miss_time.delete();
        pick_miss_lane.delete();
        pick_miss_offset.delete();
        ber_sum_log = -1000.0;
        ber_bits = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            margin_min[lane] = 1e9;
            margin_bits[lane] = 0;
            for (int b = 0; b < 2; b++) begin
                lowest_one[lane][b] = 1e9;
                highest_zero[lane][b] = -1e9;
            end
        end
    endfunction

    function automatic real matched_margin_mv(input int lane);
        return margin_min[lane] * 1e3;
    endfunction

    // Middle of the DFE eye: the mean of the two branch centres, each midway between the lowest one and the highest zero.
    function automatic real eye_middle(input int lane);
        return (lowest_one[lane][0] + highest_zero[lane][0] + lowest_one[lane][1] + highest_zero[lane][1]) / 4.0;
    endfunction

    function automatic real vref_offset_mv(input int lane);
        return (ladder_tap_v(vref_code[lane]) - eye_middle(lane)) * 1e3;
    endfunction

    // h1 that centres each branch, in volts
    function automatic real best_h1(input int lane);
        return ((lowest_one[lane][1] + highest_zero[lane][1]) - (lowest_one[lane][0] + highest_zero[lane][0])) / 4.0;
    endfunction

    function automatic void report_lane(input int lane);
        $display("lane %0d margin_mv %.3f vref_offset_mv %.3f best_h1_mv %.3f bits %0d", lane, matched_margin_mv(lane),
                 vref_offset_mv(lane), best_h1(lane) * 1e3, margin_bits[lane]);
    endfunction

    function automatic void report();
        real worst;
        worst = 1e9;
        for (int lane = 0; lane < LANES; lane++) if (margin_bits[lane] > 0 && margin_min[lane] < worst) worst = margin_min[lane];
        $display("model_bursts = %0d", bursts_seen);
        $display("model_picks_checked = %0d", pick_checked);
        $display("model_pick_misses = %0d", pick_bad);
        $display("model_pick_late = %0d", pick_late);
        $display("model_x_inputs = %0d", x_inputs);
        $display("model_sel_moves = %0d", sel_moves);
        if (offset_count > 0) begin
            $display("model_pick_offset_mean_ui = %.4f", offset_sum / offset_count);
            $display("model_pick_offset_rms_ui = %.4f", $sqrt(offset_square_sum / offset_count));
        end
        $display("model_margin_mv = %.3f", worst * 1e3);
        $display("model_ber_log10 = %.3f", ber_bits > 0 ? ber_sum_log - $log10(real'(ber_bits)) : 0.0);
        $display("model_eye_centre_ps = %.3f", eye_centre);
        for (int i = 0; i < pick_miss_time.size(); i++)
            $display("pick_miss lane %0d arrival_ps %.3f offset_ui %.3f", pick_miss_lane[i], pick_miss_time[i], pick_miss_offset[i]);
    endfunction

endmodule
