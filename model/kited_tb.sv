//======================================================================
// kited_tb.sv  Self-checking testbench for kited_model
//======================================================================
module kited_tb;
    timeunit 1ns;
    timeprecision 1ps;

    //------------------------------------------------------------------
    // Nominal parameters
    //------------------------------------------------------------------
    // Kept apart from the model's defaults on purpose, so a changed
    // default fails here instead of moving the expected values with it.
    localparam real R_LOAD_0    = 30.4e3;
    localparam real R_LOAD_STEP = 2.4e3;
    localparam real I_ZERO_0    = 0.42e-6;
    localparam real I_ZERO_STEP = 0.295e-6;
    localparam real K_DETECT    = 14.5e-6;
    localparam real V_OFFSET    = 2.6e-3;
    localparam real TAU         = 12.7e-9;
    localparam real T_WAKE      = 0.89e-6;
    localparam real T_STEP      = 0.5e-9;

    //------------------------------------------------------------------
    // Tolerances and waits
    //------------------------------------------------------------------
    localparam real     TAU_TOLERANCE = 0.05;      // relative
    localparam real     V_TOLERANCE   = 0.1e-3;    // V
    localparam realtime STEP          = T_STEP * 1s;
    localparam realtime SETTLE        = 15.0 * TAU * 1s;
    localparam realtime WAKE          = T_WAKE * 1s;

    //------------------------------------------------------------------
    // Model
    //------------------------------------------------------------------
    real        prf_dbm = -120.0;
    logic       en      = 1'b0;
    logic [3:0] zcode   = 4'd8;
    logic [3:0] scode   = 4'd8;
    real        vout;

    kited_model dut (
        .prf_dbm (prf_dbm),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout)
    );

    // Two further models at 0 and 85 C, each with different slopes on
    // its own side and the other side's slopes large, so a swapped side,
    // a swapped sign or a factor of 2 moves the output by millivolts
    localparam real HOT_C         = 85.0;
    localparam real COLD_C        = 0.0;
    localparam real SWING_TC_HOT  = -0.02;     // dB/K, -1.16 dB at 85 C
    localparam real SWING_TC_COLD = -0.01;     // dB/K, +0.27 dB at 0 C
    localparam real ZERO_TC_HOT   = 50e-6;     // V/K, +2.9 mV at 85 C
    localparam real ZERO_TC_COLD  = 150e-6;    // V/K, -4.05 mV at 0 C
    real vout_hot, vout_cold;

    kited_model #(.TEMP_C(HOT_C), .SWING_TC_HOT(SWING_TC_HOT), .SWING_TC_COLD(0.05),
                  .ZERO_TC_HOT(ZERO_TC_HOT), .ZERO_TC_COLD(-1e-3)) dut_hot (
        .prf_dbm (prf_dbm),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout_hot)
    );

    kited_model #(.TEMP_C(COLD_C), .SWING_TC_HOT(0.05), .SWING_TC_COLD(SWING_TC_COLD),
                  .ZERO_TC_HOT(-1e-3), .ZERO_TC_COLD(ZERO_TC_COLD)) dut_cold (
        .prf_dbm (prf_dbm),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout_cold)
    );

    //------------------------------------------------------------------
    // Expected settled output
    //------------------------------------------------------------------
    function automatic real expected(input real dbm, input int z, input int s);
        real power_mw;
        power_mw = (dbm <= -100.0) ? 0.0 : $pow(10.0, dbm / 10.0);
        return (R_LOAD_0 + s * R_LOAD_STEP) * (I_ZERO_0 + z * I_ZERO_STEP + K_DETECT * power_mw)
             + V_OFFSET;
    endfunction

    // The same at a die temperature, with the slopes of its side
    function automatic real expected_at(input real dbm, input int z, input int s,
                                        input real temp_c, input real swing_tc, input real zero_tc);
        real power_mw, gain;
        power_mw = (dbm <= -100.0) ? 0.0 : $pow(10.0, dbm / 10.0);
        gain     = $pow(10.0, swing_tc * (temp_c - 27.0) / 10.0);
        return (R_LOAD_0 + s * R_LOAD_STEP) * (I_ZERO_0 + z * I_ZERO_STEP + gain * K_DETECT * power_mw)
             + V_OFFSET + zero_tc * (temp_c - 27.0);
    endfunction

    // False for NaN and for either infinity
    function automatic bit finite(input real x);
        return x - x == 0.0;
    endfunction

    // Distance of vout from a target, huge when vout is not finite
    function automatic real deviation(input real target);
        return finite(vout) ? $abs(vout - target) : 1.0e9;
    endfunction

    //------------------------------------------------------------------
    // Check bookkeeping
    //------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string figure);
        if (ok)
            passed++;
        else
            failed++;
        $display("%s  %-18s %s", ok ? "PASS" : "FAIL", name, figure);
    endtask

    //------------------------------------------------------------------
    // Output watch from time zero
    //------------------------------------------------------------------
    // Every change of vout is seen here, and a sampler adds one look
    // every update interval, a quarter step after the model's tick.
    int      samples          = 0;
    int      bad_samples      = 0;
    real     start_value;
    realtime t_fall           = 0.0;   // en low from time zero
    int      disabled_samples = 0;
    real     disabled_worst   = 0.0;

    task automatic look();
        samples++;
        if (!finite(vout))
            bad_samples++;
        if (en !== 1'b1 && $realtime - t_fall > STEP) begin
            disabled_samples++;
            disabled_worst = $max(disabled_worst, deviation(0.0));
        end
    endtask

    initial begin
        #0 start_value = vout;
        look();
        #(STEP / 4);
        forever begin
            look();
            #(STEP);
        end
    end

    always @(vout)
        look();

    always @(en)
        if (en !== 1'b1 && t_fall < 0.0)
            t_fall = $realtime;
        else if (en === 1'b1)
            t_fall = -1.0;

    //------------------------------------------------------------------
    // Wake and crossing monitors
    //------------------------------------------------------------------
    realtime t_rise;
    realtime wake_delay = -1.0;        // rise to first nonzero vout
    bit      waking     = 1'b0;

    always @(posedge en) begin
        t_rise     = $realtime;
        wake_delay = -1.0;
        waking     = 1'b1;
    end

    always @(vout)
        if (waking && vout != 0.0) begin
            wake_delay = $realtime - t_rise;
            waking     = 1'b0;
        end

    // Crossing time interpolated between the two updates around it, so
    // a rounding error at the level does not cost a whole step
    bit      watch_armed = 1'b0;
    bit      watch_rising;
    real     watch_level;
    real     watch_value;
    realtime watch_last;
    realtime watch_time;

    always @(vout)
        if (watch_armed) begin
            if (watch_rising ? vout >= watch_level : vout <= watch_level) begin
                watch_time  = watch_last + ($realtime - watch_last)
                            * (watch_level - watch_value) / (vout - watch_value);
                watch_armed = 1'b0;
            end
            watch_value = vout;
            watch_last  = $realtime;
        end

    //------------------------------------------------------------------
    // Check tasks
    //------------------------------------------------------------------
    task automatic check_wake(input string name);
        bit ok;
        #(WAKE + 4 * STEP);
        ok = wake_delay >= WAKE - STEP && wake_delay <= WAKE + STEP;
        report(name, ok, $sformatf("first nonzero vout %0.2f ns after en rose (%0.0f +/- %0.1f ns)",
                                   wake_delay, WAKE, STEP));
    endtask

    task automatic check_fall();
        real v_before;
        bit  ok;
        #(SETTLE);
        v_before = vout;
        en       = 1'b0;
        #(STEP);
        ok = vout == 0.0 && v_before != 0.0;
        report("disable_edge", ok, $sformatf("vout %0.4f mV one step after en fell, %0.4f mV before",
                                            1e3 * vout, 1e3 * v_before));
    endtask

    task automatic check_pole(input string name, input real from_dbm, input real to_dbm);
        real     v_from, v_to;
        realtime t_edge, tau_seen;
        bit      ok;
        prf_dbm = from_dbm;
        #(SETTLE);
        v_from       = expected(from_dbm, zcode, scode);
        v_to         = expected(to_dbm, zcode, scode);
        watch_level  = v_from + (v_to - v_from) * (1.0 - $exp(-1.0));
        watch_rising = v_to > v_from;
        watch_value  = vout;
        watch_time   = -1.0;
        t_edge       = $realtime;
        watch_last   = t_edge;
        watch_armed  = 1'b1;
        prf_dbm      = to_dbm;
        #(10.0 * TAU * 1s);
        watch_armed = 1'b0;
        tau_seen    = watch_time < 0.0 ? -1.0 : watch_time - t_edge;
        ok = watch_time >= 0.0 && $abs(tau_seen / (TAU * 1s) - 1.0) <= TAU_TOLERANCE;
        report(name, ok, $sformatf("63.2%% of the %0.0f to %0.0f dBm step after %0.2f ns (%0.1f ns +/- %0.0f%%)",
                                   from_dbm, to_dbm, tau_seen, TAU * 1s, 100.0 * TAU_TOLERANCE));
    endtask

    // Worst output just after an input turned unknown and 20 steps on
    task automatic hold_unknown(inout real worst);
        repeat (2) begin
            #(STEP / 4);
            worst = $max(worst, deviation(0.0));
            #(20 * STEP);
        end
    endtask

    //------------------------------------------------------------------
    // Sequence
    //------------------------------------------------------------------
    // Stimulus changes half a step off the model's update grid, so no
    // input moves at the same time as a tick.
    real law[16];
    real codes[16];

    initial begin : stimulus
        real error_worst, step_least, value;
        bit  rising, ok;

        #(STEP / 2);

        // Disabled, with and without carrier
        #(20 * STEP);
        prf_dbm = -5.0;
        #(SETTLE);
        prf_dbm = -120.0;

        // Wake from reset-like start, then a fall
        en = 1'b1;
        check_wake("wake_delay");
        check_fall();

        // Wake timer restarts on every rise
        #(100 * STEP);
        en = 1'b1;
        #(300 * STEP);
        en = 1'b0;
        #(100 * STEP);
        en = 1'b1;
        check_wake("wake_restart");

        // Envelope pole
        check_pole("pole_rise", -20.0, -5.0);
        check_pole("pole_fall", -5.0, -20.0);

        // Law over the specified range
        error_worst = 0.0;
        step_least  = 1.0e9;
        rising      = 1'b1;
        for (int i = 0; i < 16; i++) begin
            prf_dbm = -20.0 + i;
            #(SETTLE);
            law[i]      = vout;
            error_worst = $max(error_worst, deviation(expected(prf_dbm, zcode, scode)));
            if (i > 0) begin
                rising     = rising && law[i] > law[i - 1];
                step_least = $min(step_least, law[i] - law[i - 1]);
            end
        end
        report("law_rising", rising && finite(step_least),
               $sformatf("smallest 1 dB step %0.3f mV, -20 to -5 dBm", 1e3 * step_least));
        report("law_equation", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV (%0.1f mV max)", 1e3 * error_worst, 1e3 * V_TOLERANCE));

        // Temperature laws at -8 dBm and with no carrier
        error_worst = 0.0;
        for (int i = 0; i < 2; i++) begin
            prf_dbm = (i == 0) ? -8.0 : -120.0;
            #(SETTLE);
            value = finite(vout_hot)
                  ? $abs(vout_hot - expected_at(prf_dbm, zcode, scode, HOT_C,
                                                SWING_TC_HOT, ZERO_TC_HOT)) : 1.0e9;
            error_worst = $max(error_worst, value);
            value = finite(vout_cold)
                  ? $abs(vout_cold - expected_at(prf_dbm, zcode, scode, COLD_C,
                                                 SWING_TC_COLD, ZERO_TC_COLD)) : 1.0e9;
            error_worst = $max(error_worst, value);
        end
        report("temperature_law", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV at 0 and 85 C, -8 dBm and no carrier", 1e3 * error_worst));

        // No carrier at and below -100 dBm
        error_worst = 0.0;
        for (int i = 0; i < 3; i++) begin
            prf_dbm = -100.0 - 20.0 * i;
            #(SETTLE);
            error_worst = $max(error_worst, deviation(expected(-200.0, zcode, scode)));
        end
        report("no_carrier", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV at -100, -120 and -140 dBm", 1e3 * error_worst));

        // Swing code with carrier
        prf_dbm     = -10.0;
        error_worst = 0.0;
        step_least  = 1.0e9;
        rising      = 1'b1;
        for (int s = 0; s < 16; s++) begin
            scode = s;
            #(SETTLE);
            codes[s]    = vout;
            error_worst = $max(error_worst, deviation(expected(prf_dbm, zcode, s)));
            if (s > 0) begin
                rising     = rising && codes[s] > codes[s - 1];
                step_least = $min(step_least, codes[s] - codes[s - 1]);
            end
        end
        ok = rising && finite(step_least) && error_worst <= V_TOLERANCE;
        report("swing_code", ok, $sformatf("smallest step %0.3f mV, worst error %0.6f mV, -10 dBm",
                                           1e3 * step_least, 1e3 * error_worst));
        scode = 4'd8;

        // Zero code without carrier
        prf_dbm     = -120.0;
        error_worst = 0.0;
        step_least  = 1.0e9;
        rising      = 1'b1;
        for (int z = 0; z < 16; z++) begin
            zcode = z;
            #(SETTLE);
            codes[z]    = vout;
            error_worst = $max(error_worst, deviation(expected(prf_dbm, z, scode)));
            if (z > 0) begin
                rising     = rising && codes[z] > codes[z - 1];
                step_least = $min(step_least, codes[z] - codes[z - 1]);
            end
        end
        ok = rising && finite(step_least) && error_worst <= V_TOLERANCE;
        report("zero_code", ok, $sformatf("smallest step %0.3f mV, worst error %0.6f mV, no carrier",
                                          1e3 * step_least, 1e3 * error_worst));
        zcode = 4'd8;

        // Unknown inputs pull the output low, then recover
        $display("INFO  unknown_input      one model error expected below");
        prf_dbm = -5.0;
        #(SETTLE);
        error_worst = 0.0;
        zcode = 4'b10x0;
        hold_unknown(error_worst);
        zcode = 4'd8;
        scode = 4'bz000;
        hold_unknown(error_worst);
        scode = 4'd8;
        prf_dbm = $sqrt(-1.0);
        hold_unknown(error_worst);
        prf_dbm = -5.0;
        en = 1'bx;
        hold_unknown(error_worst);
        en = 1'b1;
        #(WAKE + SETTLE);
        value = deviation(expected(prf_dbm, zcode, scode));
        ok = error_worst == 0.0 && value <= V_TOLERANCE;
        report("unknown_input", ok,
               $sformatf("worst |vout| %0.4f mV under X zcode, Z scode, NaN prf_dbm and X en, %0.6f mV error after",
                         1e3 * error_worst, 1e3 * value));

        // Output watch totals
        en = 1'b0;
        #(20 * STEP);
        report("no_x_nan", bad_samples == 0 && start_value == 0.0,
               $sformatf("%0d NaN or infinite of %0d samples, %0.4f V at time zero",
                         bad_samples, samples, start_value));
        report("disabled_low", disabled_samples > 0 && disabled_worst == 0.0,
               $sformatf("worst |vout| %0.4f mV over %0d samples with en low",
                         1e3 * disabled_worst, disabled_samples));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0)
            $fatal(0);
        $finish(0);
    end

endmodule
