// ============================================================================
// wanlock.va    Phase-domain model of the Wanlock calibration loop
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module wanlock_model(sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, preset, ota_en,
                     sense0, sense1, sense2, sense3, sense4, sense5, sense6, sense7, precharge,
                     pa_phase, pa_amp, residual, fb_amp, ctrl, bus,
                     held0, held1, held2, held3, held4, held5, held6, held7);

    input  sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, preset, ota_en;
    input  sense0, sense1, sense2, sense3, sense4, sense5, sense6, sense7, precharge;
    input  pa_phase, pa_amp;
    output residual, fb_amp, ctrl, bus, held0, held1, held2, held3, held4, held5, held6, held7;
    electrical sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, preset, ota_en;
    electrical sense0, sense1, sense2, sense3, sense4, sense5, sense6, sense7, precharge;
    electrical pa_phase, pa_amp;
    electrical residual, fb_amp, ctrl, bus, held0, held1, held2, held3, held4, held5, held6, held7;

    // ------------------------------------------------------------------------
    // Internal states
    // ------------------------------------------------------------------------
    // entry[k] is the storage capacitor of code k. detected is the detector
    // output pdp - pdn behind its hold pole, drive the OTA output current
    // behind its mirror pole (in units of CURRENT_UNIT), path the FB phase
    // behind the shifter, buffer and PA tank, preset_level the VPRE node,
    // ota_out the OTA output branch, select_lag and enable_lag the
    // select sum and OTA_EN behind EDGE_TAU, which time the rising-edge
    // charges, and primed the follower's state, 0 before its first sense
    // and 1 after it.
    electrical entry0, entry1, entry2, entry3, entry4, entry5, entry6, entry7;
    electrical detected, drive, path, preset_level, ota_out, select_lag, enable_lag, primed;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // The defaults are the model bench's fit at the typical corner, and the
    // sequencer bench runs on them. The model bench sets every one at its
    // own corner.
    parameter real vdd           = 1.8;
    parameter real vref          = 0.5279;

    // detector: vd = gain * sin(r - null) at three FB amplitudes
    parameter real pd_amp1       = 0.1176      from (0:inf);
    parameter real pd_amp2       = 0.2353      from (0:inf);
    parameter real pd_amp3       = 0.4701      from (0:inf);
    parameter real pd_gain1      = 0.09891;
    parameter real pd_gain2      = 0.1892;
    parameter real pd_gain3      = 0.3286;
    parameter real pd_null1      = -0.5043;
    parameter real pd_null2      = -0.4966;
    parameter real pd_null3      = -0.4646;
    parameter real tau_pd        = 1.137e-08   from (0:inf);

    // OTA
    parameter real gm            = 3.797e-05;
    parameter real ota_vos       = -1.694e-05;
    parameter real ilim_p        = 3.234e-06   from (0:inf);
    parameter real ilim_n        = 3.226e-06   from (0:inf);
    parameter real win_lo        = 0.05892;
    parameter real win_hi        = 1.701;
    parameter real win_w         = 0.05216     from (0:inf);
    parameter real tau_m         = 1.685e-08   from (0:inf);
    parameter real v_park        = 0.5701;
    parameter real park_into     = 307.6;
    parameter real park_out      = 313.9;
    parameter real c_out         = 9.222e-14   from (0:inf);

    // shifter, buffer and PA at code 7: r at CTRL = 0.25 V + k * 25 mV,
    // FB amplitude fa(CTRL - VREF)
    parameter real sh_00         = 61.35;
    parameter real sh_01         = 60.8;
    parameter real sh_02         = 59.75;
    parameter real sh_03         = 57.96;
    parameter real sh_04         = 55.19;
    parameter real sh_05         = 51.18;
    parameter real sh_06         = 45.33;
    parameter real sh_07         = 37.39;
    parameter real sh_08         = 28.05;
    parameter real sh_09         = 18.81;
    parameter real sh_10         = 10.1;
    parameter real sh_11         = 1.444;
    parameter real sh_12         = -6.966;
    parameter real sh_13         = -17.94;
    parameter real sh_14         = -30.02;
    parameter real sh_15         = -42.53;
    parameter real sh_16         = -50.95;
    parameter real sh_17         = -55.47;
    parameter real sh_18         = -57.8;
    parameter real sh_19         = -58.95;
    parameter real sh_20         = -59.52;
    parameter real sh_21         = -59.82;
    parameter real sh_22         = -59.99;
    parameter real sh_23         = -60.09;
    parameter real sh_24         = -60.17;
    parameter real fa0           = 0.468       from (0:inf);
    parameter real fa1           = 0.002297;
    parameter real fa2           = 0.0001108;
    parameter real pa_amp_char   = 0.48        from (0:inf);
    parameter real tau_sh        = 3.495e-09   from (0:inf);

    // storage and bus
    parameter real c_ctrl        = 2.435e-13   from (0:inf);
    parameter real c_bus         = 1.823e-13   from (0:inf);
    parameter real r_filt        = 8500        from (0:inf);
    parameter real c_entry       = 2.087e-12   from (0:inf);
    parameter real r_on_lo       = 261         from (0:inf);
    parameter real r_on_mid      = 367.9       from (0:inf);
    parameter real r_on_hi       = 685         from (0:inf);
    parameter real r_pre         = 372.8       from (0:inf);
    parameter real v_pre         = 0.5324;
    parameter real r_vpre        = 6395        from (0:inf);
    parameter real c_vpre        = 9.836e-12   from (0:inf);
    parameter real i_vpre        = 3.822e-05   from (0:inf);
    parameter real v_rest_entry  = 0.02853;
    parameter real v_rest_bus    = 0.05399;
    parameter real g_off         = 0           from [0:inf);
    parameter real g_junction    = 3.257e-12   from (0:inf);
    parameter real q_sw_lo       = -1.775e-15;
    parameter real q_sw_mid      = 7.242e-16;
    parameter real q_sw_hi       = 1.892e-15;
    parameter real q_sw_bus      = -8.519e-16;
    parameter real q_en_fall_lo  = 4.522e-16;
    parameter real q_en_fall_mid = -2.796e-15;
    parameter real q_en_fall_hi  = -4.463e-15;
    parameter real q_pre_fall     = -1.117e-14;

    // precharge follower: bus driven to the sensed entry plus its offset
    parameter real pc_vos_lo      = 0.003281;
    parameter real pc_vos_mid     = 0.0003337;
    parameter real pc_vos_hi      = -0.001714;
    parameter real pc_gm          = 0.0001104      from (0:inf);
    parameter real pc_i_up        = 6.144e-05      from (0:inf);
    parameter real pc_i_down      = 6.963e-05      from (0:inf);
    parameter real q_pc_fall      = -4.137e-17;
    parameter real q_sense_cold   = -1.126e-14;
    parameter real q_sel_rise_lo  = 1.251e-16;
    parameter real q_sel_rise_mid = 1.254e-16;
    parameter real q_sel_rise_hi  = 1.209e-16;
    parameter real q_en_rise_lo   = 3.758e-15;
    parameter real q_en_rise_mid  = 1.274e-15;
    parameter real q_en_rise_hi   = 1.732e-17;

    // ------------------------------------------------------------------------
    // Constants of the formulation
    // ------------------------------------------------------------------------
    // Logic inputs switch over 2 * LOGIC_WIDTH about half supply. The OTA
    // current state is scaled so that 1 V stands for 1 uA, because a state
    // of a few microvolts would sit inside the simulator's voltage tolerance.
    localparam real LOGIC_WIDTH  = 0.05;
    localparam real CURRENT_UNIT = 1e-6;
    localparam real KNOT_FIRST   = 0.25;
    localparam real KNOT_STEP    = 0.025;
    localparam integer KNOTS     = 25;
    localparam real V_LO         = 0.30;
    localparam real V_HI         = 0.75;
    localparam real REST_CONDUCTANCE = 1e-12;
    localparam real BRANCH_R     = 1e3;
    localparam real EDGE_TAU     = 2e-9;
    localparam real PRIME_TAU    = 5e-9;
    localparam real PRIME_LEAK   = 1e-9;

    real x, shift, amplitude, gain, null_deg, target;
    real excess, current, factor;
    real enable, presetting, level, r_on, selected, v_joined, rising, extra, parked;
    real select[0:7], v_entry[0:7], conductance[0:7], channel[0:7];
    real precharging, sensing, following, lead, v_sense[0:7], sensed[0:7], priming;
    integer k, j, index;
    real knot[0:24], probe[0:8], mapped[0:8], position, t, p0, p1, p2, p3;

    analog function real clamp;
        input value, low, high;
        real value, low, high;
        begin
            clamp = value < low ? low : (value > high ? high : value);
        end
    endfunction

    // quadratic through three points, for values set at 0.30 V, VREF and 0.75 V
    analog function real three_point;
        input v, x1, x2, x3, y1, y2, y3;
        real v, x1, x2, x3, y1, y2, y3;
        begin
            three_point = y1 * (v - x2) * (v - x3) / ((x1 - x2) * (x1 - x3))
                        + y2 * (v - x1) * (v - x3) / ((x2 - x1) * (x2 - x3))
                        + y3 * (v - x1) * (v - x2) / ((x3 - x1) * (x3 - x2));
        end
    endfunction

    // linear between the three detector points, proportional below the first
    analog function real by_amplitude;
        input a, a1, a2, a3, y1, y2, y3, proportional;
        real a, a1, a2, a3, y1, y2, y3;
        integer proportional;
        begin
            if (a <= a1)
                by_amplitude = proportional ? y1 * a / a1 : y1;
            else if (a <= a2)
                by_amplitude = y1 + (y2 - y1) * (a - a1) / (a2 - a1);
            else if (a <= a3)
                by_amplitude = y2 + (y3 - y2) * (a - a2) / (a3 - a2);
            else
                by_amplitude = proportional ? y3 * a / a3 : y3;
        end
    endfunction

    analog begin

        // ---------------------------------------------------------------- shifter table
        knot[0] = sh_00;
        knot[1] = sh_01;
        knot[2] = sh_02;
        knot[3] = sh_03;
        knot[4] = sh_04;
        knot[5] = sh_05;
        knot[6] = sh_06;
        knot[7] = sh_07;
        knot[8] = sh_08;
        knot[9] = sh_09;
        knot[10] = sh_10;
        knot[11] = sh_11;
        knot[12] = sh_12;
        knot[13] = sh_13;
        knot[14] = sh_14;
        knot[15] = sh_15;
        knot[16] = sh_16;
        knot[17] = sh_17;
        knot[18] = sh_18;
        knot[19] = sh_19;
        knot[20] = sh_20;
        knot[21] = sh_21;
        knot[22] = sh_22;
        knot[23] = sh_23;
        knot[24] = sh_24;

        // ---------------------------------------------------------------- logic levels
        select[0] = 0.5 * (1 + tanh((V(sel0) - vdd / 2) / LOGIC_WIDTH));
        select[1] = 0.5 * (1 + tanh((V(sel1) - vdd / 2) / LOGIC_WIDTH));
        select[2] = 0.5 * (1 + tanh((V(sel2) - vdd / 2) / LOGIC_WIDTH));
        select[3] = 0.5 * (1 + tanh((V(sel3) - vdd / 2) / LOGIC_WIDTH));
        select[4] = 0.5 * (1 + tanh((V(sel4) - vdd / 2) / LOGIC_WIDTH));
        select[5] = 0.5 * (1 + tanh((V(sel5) - vdd / 2) / LOGIC_WIDTH));
        select[6] = 0.5 * (1 + tanh((V(sel6) - vdd / 2) / LOGIC_WIDTH));
        select[7] = 0.5 * (1 + tanh((V(sel7) - vdd / 2) / LOGIC_WIDTH));
        enable    = 0.5 * (1 + tanh((V(ota_en) - vdd / 2) / LOGIC_WIDTH));
        precharging = 0.5 * (1 + tanh((V(precharge) - vdd / 2) / LOGIC_WIDTH));

        v_sense[0] = V(sense0);
        v_sense[1] = V(sense1);
        v_sense[2] = V(sense2);
        v_sense[3] = V(sense3);
        v_sense[4] = V(sense4);
        v_sense[5] = V(sense5);
        v_sense[6] = V(sense6);
        v_sense[7] = V(sense7);

        v_entry[0] = V(entry0);
        v_entry[1] = V(entry1);
        v_entry[2] = V(entry2);
        v_entry[3] = V(entry3);
        v_entry[4] = V(entry4);
        v_entry[5] = V(entry5);
        v_entry[6] = V(entry6);
        v_entry[7] = V(entry7);

        // ---------------------------------------------------------------- shifter, buffer, PA
        // r = sh(CTRL) + PA phase, through one pole, with sh a Catmull-Rom
        // spline through the knots, flat beyond the end knots. Probe 0 is
        // CTRL, probes 1 to 8 the entries.
        probe[0] = V(ctrl);
        for (k = 0; k < 8; k = k + 1)
            probe[k + 1] = v_entry[k];
        for (j = 0; j < 9; j = j + 1) begin
            position = clamp((probe[j] - KNOT_FIRST) / KNOT_STEP, 0, KNOTS - 1.000001);
            index    = floor(position);
            t        = position - index;
            p0       = knot[index > 0 ? index - 1 : 0];
            p1       = knot[index];
            p2       = knot[index + 1];
            p3       = knot[index < KNOTS - 2 ? index + 2 : KNOTS - 1];
            mapped[j] = p1 + 0.5 * t * ((p2 - p0) + t * ((2 * p0 - 5 * p1 + 4 * p2 - p3)
                                                   + t * (3 * (p1 - p2) + p3 - p0)));
        end
        x = V(ctrl) - vref;
        shift = mapped[0];
        I(path) <+ tau_sh * ddt(V(path)) + V(path) - (shift + V(pa_phase));
        amplitude = max(V(pa_amp) / pa_amp_char * (fa0 + x * (fa1 + x * fa2)), 1e-3);

        // ---------------------------------------------------------------- detector
        // vd = gain(A) sin(r - null(A)), behind the hold pole
        gain     = by_amplitude(amplitude, pd_amp1, pd_amp2, pd_amp3, pd_gain1, pd_gain2, pd_gain3, 1);
        null_deg = by_amplitude(amplitude, pd_amp1, pd_amp2, pd_amp3, pd_null1, pd_null2, pd_null3, 0);
        target   = gain * sin((V(path) - null_deg) * `M_PI / 180);
        I(detected) <+ tau_pd * ddt(V(detected)) + V(detected) - target;

        // ---------------------------------------------------------------- OTA
        // gm (vd - vos), limited to ilim each way, rolled off at the window
        // ends and delayed by the mirror pole. The current flows into the
        // ota_out output branch while OTA_EN is low, so the output switch
        // passes it at once.
        excess = gm * (V(detected) - ota_vos);
        if (excess >= 0) begin
            current = ilim_p * tanh(excess / ilim_p);
            factor  = 0.5 * (1 - tanh((V(ctrl) - win_hi) / win_w));
        end else begin
            current = ilim_n * tanh(excess / ilim_n);
            factor  = 0.5 * (1 + tanh((V(ctrl) - win_lo) / win_w));
        end
        I(drive) <+ tau_m * ddt(V(drive)) + V(drive) - factor * current / CURRENT_UNIT;

        // Output branch. While OTA_EN is low it is ota_out on the mirror node
        // at v_park, and OTA_EN rising shares it with CTRL.
        I(ota_out) <+ ddt(c_out * V(ota_out));
        I(ota_out, ctrl) <+ enable * (V(ota_out) - V(ctrl)) / BRANCH_R;
        I(ota_out) <+ (1 - enable) * (V(ota_out) - v_park) / BRANCH_R;

        // enable gate charge, q_en_fall onto the floating CTRL as OTA_EN
        // falls and its opposite as it rises, with the rising edge's own
        // difference added below
        I(ctrl) <+ ddt(enable * three_point(clamp(V(ctrl), 0.15, 0.95), V_LO, vref, V_HI,
                                            q_en_fall_lo, q_en_fall_mid, q_en_fall_hi));

        // ---------------------------------------------------------------- CTRL and bus
        I(ctrl) <+ c_ctrl * ddt(V(ctrl)) - enable * V(drive) * CURRENT_UNIT;
        I(ctrl, bus) <+ (V(ctrl) - V(bus)) / r_filt;
        I(bus) <+ c_bus * ddt(V(bus));

        // ---------------------------------------------------------------- preset level
        // VPRE is a follower on 10 pF, its current limited to its tail. The
        // preset switch's own charge lands on the bus as PRESET falls.
        presetting = 0.5 * (1 + tanh((V(preset) - vdd / 2) / LOGIC_WIDTH));
        I(bus, preset_level) <+ presetting * (V(bus) - V(preset_level)) / r_pre;
        I(bus) <+ ddt(q_pre_fall * presetting);
        I(preset_level) <+ c_vpre * ddt(V(preset_level))
                         - i_vpre * tanh((v_pre - V(preset_level)) / (r_vpre * i_vpre));

        // ---------------------------------------------------------------- precharge follower
        // One sense line is high at a time, so lead is the sensed entry plus
        // the follower offset, less CTRL. The drive is gm lead, limited to
        // the slew current of each sign, into CTRL, the shifter's side of
        // the filter. The drive switch leaves q_pc_fall on CTRL as PRECHARGE
        // falls.
        lead = 0;
        sensing = 0;
        for (k = 0; k < 8; k = k + 1) begin
            sensed[k] = 0.5 * (1 + tanh((v_sense[k] - vdd / 2) / LOGIC_WIDTH));
            sensing = sensing + sensed[k];
            lead = lead + sensed[k] * (v_entry[k] + three_point(clamp(v_entry[k], 0.15, 0.95), V_LO, vref, V_HI,
                                                              pc_vos_lo, pc_vos_mid, pc_vos_hi) - V(ctrl));
        end
        if (lead >= 0)
            following = pc_i_up * tanh(pc_gm * lead / pc_i_up);
        else
            following = pc_i_down * tanh(pc_gm * lead / pc_i_down);
        I(ctrl) <+ -precharging * following + ddt(q_pc_fall * precharging);

        // The follower's input stage rests below its output range until it
        // first senses an entry, and that first sense takes q_sense_cold
        // from the entry. Later senses find it at a level it follows, and
        // take almost nothing. The rate is written out, not taken from
        // ddt(), so that it can scale the entry currents. The sense level is
        // clipped near zero because the tanh tail of an idle line, about
        // 1e-16 at 1.8 V, would otherwise prime the state at the operating
        // point.
        priming = max(sensing - 0.01, 0) / 0.99 * (1 - V(primed)) / PRIME_TAU;
        I(primed) <+ ddt(V(primed)) - priming + PRIME_LEAK * V(primed);
        I(entry0) <+ -sensed[0] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry1) <+ -sensed[1] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry2) <+ -sensed[2] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry3) <+ -sensed[3] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry4) <+ -sensed[4] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry5) <+ -sensed[5] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry6) <+ -sensed[6] / max(sensing, 1e-6) * q_sense_cold * priming;
        I(entry7) <+ -sensed[7] / max(sensing, 1e-6) * q_sense_cold * priming;

        // ---------------------------------------------------------------- entries
        // switch of code k: conductance set by its select and the mean level,
        // the channel charge, which the entry and the bus give up as the
        // select rises and take back as it falls (q_sw at the entry's level
        // and q_sw_bus), and the open switch's leakage
        selected = 0;
        for (k = 0; k < 8; k = k + 1) begin
            level        = clamp(0.5 * (v_entry[k] + V(bus)), 0.15, 0.95);
            r_on         = max(three_point(level, V_LO, vref, V_HI, r_on_lo, r_on_mid, r_on_hi), 100);
            channel[k]   = select[k] * three_point(clamp(v_entry[k], 0.15, 0.95), V_LO, vref, V_HI,
                                                   q_sw_lo, q_sw_mid, q_sw_hi);
            conductance[k] = select[k] / r_on + g_off;
            selected     = selected + select[k];
        end

        I(entry0, bus) <+ conductance[0] * (V(entry0) - V(bus));
        I(entry1, bus) <+ conductance[1] * (V(entry1) - V(bus));
        I(entry2, bus) <+ conductance[2] * (V(entry2) - V(bus));
        I(entry3, bus) <+ conductance[3] * (V(entry3) - V(bus));
        I(entry4, bus) <+ conductance[4] * (V(entry4) - V(bus));
        I(entry5, bus) <+ conductance[5] * (V(entry5) - V(bus));
        I(entry6, bus) <+ conductance[6] * (V(entry6) - V(bus));
        I(entry7, bus) <+ conductance[7] * (V(entry7) - V(bus));

        I(entry0) <+ ddt(c_entry * V(entry0) + channel[0]) + g_junction * (V(entry0) - v_rest_entry);
        I(entry1) <+ ddt(c_entry * V(entry1) + channel[1]) + g_junction * (V(entry1) - v_rest_entry);
        I(entry2) <+ ddt(c_entry * V(entry2) + channel[2]) + g_junction * (V(entry2) - v_rest_entry);
        I(entry3) <+ ddt(c_entry * V(entry3) + channel[3]) + g_junction * (V(entry3) - v_rest_entry);
        I(entry4) <+ ddt(c_entry * V(entry4) + channel[4]) + g_junction * (V(entry4) - v_rest_entry);
        I(entry5) <+ ddt(c_entry * V(entry5) + channel[5]) + g_junction * (V(entry5) - v_rest_entry);
        I(entry6) <+ ddt(c_entry * V(entry6) + channel[6]) + g_junction * (V(entry6) - v_rest_entry);
        I(entry7) <+ ddt(c_entry * V(entry7) + channel[7]) + g_junction * (V(entry7) - v_rest_entry);
        I(bus)    <+ ddt(q_sw_bus * selected);

        // ---------------------------------------------------------------- rising-edge charges
        // A plain charge gives back on a rising edge what it took on the
        // falling one. The transistors do not, so each rising edge adds its
        // difference, spread over the lag of its select or enable. The lag
        // runs 2 ns against 20 ns cycles, so a rise never meets the tail of
        // a fall.
        I(select_lag) <+ ddt(EDGE_TAU * V(select_lag)) + V(select_lag) - selected;
        I(enable_lag) <+ ddt(EDGE_TAU * V(enable_lag)) + V(enable_lag) - enable;

        v_joined = clamp(V(bus), 0.15, 0.95);
        rising   = max(selected - V(select_lag), 0) / EDGE_TAU;
        extra    = three_point(v_joined, V_LO, vref, V_HI, q_sel_rise_lo, q_sel_rise_mid, q_sel_rise_hi)
                 + three_point(v_joined, V_LO, vref, V_HI, q_sw_lo, q_sw_mid, q_sw_hi) + q_sw_bus;
        I(bus) <+ -rising * extra;

        v_joined = clamp(V(ctrl), 0.15, 0.95);
        rising   = max(enable - V(enable_lag), 0) / EDGE_TAU;
        extra    = three_point(v_joined, V_LO, vref, V_HI, q_en_rise_lo, q_en_rise_mid, q_en_rise_hi)
                 + three_point(v_joined, V_LO, vref, V_HI, q_en_fall_lo, q_en_fall_mid, q_en_fall_hi);
        I(ctrl) <+ -rising * extra;

        // CTRL rests where the disabled OTA leaves it. The conductance only
        // gives the node a DC level, and is far below every other path.
        I(ctrl) <+ REST_CONDUCTANCE * (V(ctrl) - v_rest_bus);

        // ---------------------------------------------------------------- outputs
        // phases in degrees and amplitude in volts, read by the benches
        V(residual) <+ V(path);
        V(fb_amp)   <+ amplitude;
        V(held0)    <+ mapped[1];
        V(held1)    <+ mapped[2];
        V(held2)    <+ mapped[3];
        V(held3)    <+ mapped[4];
        V(held4)    <+ mapped[5];
        V(held5)    <+ mapped[6];
        V(held6)    <+ mapped[7];
        V(held7)    <+ mapped[8];
    end

endmodule
