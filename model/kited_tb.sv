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
    // Values of the model bench's fit in `signoff run signoff/kited.toml`
    // (tt) on the extracted kited_core and the other cells' schematics.
    localparam real R_LOAD_0      = 30.73e3;
    localparam real R_LOAD_STEP   = 2.408e3;
    localparam real I_ZERO_0      = 0.3864e-6;
    localparam real I_ZERO_STEP   = 0.2969e-6;
    localparam real K_DETECT      = 14.34e-6;
    localparam real K_DETECT_PA   = 0.4549e-6;
    localparam real V_OFFSET      = 2.558e-3;
    localparam real TAU           = 13.61e-9;
    localparam real TAU_AVG       = 0.968e-6;
    localparam real TAU_PRE       = 3.300e-6;
    localparam real T_WAKE        = 0.919e-6;
    localparam real T_STEP        = 0.5e-9;
    localparam real SWING_TC_COLD = -0.01572;
    localparam real SWING_TC_HOT  = -0.01575;
    localparam real ZERO_TC_COLD  = 19.7e-6;
    localparam real ZERO_TC_HOT   = 33.6e-6;

    //------------------------------------------------------------------
    // Tolerances and waits
    //------------------------------------------------------------------
    localparam real     TAU_TOLERANCE = 0.05;      // relative
    localparam real     V_TOLERANCE   = 10e-6;     // V
    localparam realtime STEP          = T_STEP * 1s;
    localparam realtime SETTLE        = 15.0 * TAU * 1s;
    localparam realtime SETTLE_AVG    = 15.0 * TAU_AVG * 1s;
    localparam realtime SETTLE_PRE    = 15.0 * TAU_PRE * 1s;
    localparam realtime WAKE          = T_WAKE * 1s;
    localparam real     HOT_C         = 85.0;
    localparam real     COLD_C        = 0.0;

    //------------------------------------------------------------------
    // Model
    //------------------------------------------------------------------
    real        prf_dbm = -120.0;
    logic       tap     = 1'b0;
    logic       avg     = 1'b0;
    real        temp_c  = 27.0;
    // The enable is an edge for the wake timers and a level for the
    // output hold, which is a model's behaviour and no flop
    /* verilator lint_off SYNCASYNCNET */
    logic       en      = 1'b0;
    /* verilator lint_on SYNCASYNCNET */
    logic [3:0] zcode   = 4'd8;
    logic [3:0] scode   = 4'd8;
    real        vout;

    kited_model dut (
        .prf_dbm (prf_dbm),
        .tap     (tap),
        .avg     (avg),
        .temp_c  (temp_c),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout)
    );

    // A second model whose slopes differ by a factor of 2 to 5 from one
    // side to the other, so a swapped side moves its output by
    // millivolts whatever the fitted slopes are
    localparam real SIDES_SWING_COLD = -0.01;      // dB/K, +0.27 dB at 0 C
    localparam real SIDES_SWING_HOT  = -0.02;      // dB/K, -1.16 dB at 85 C
    localparam real SIDES_ZERO_COLD  = 150e-6;     // V/K, -4.05 mV at 0 C
    localparam real SIDES_ZERO_HOT   = 50e-6;      // V/K, +2.9 mV at 85 C
    real vout_sides;

    kited_model #(.SWING_TC_COLD(SIDES_SWING_COLD), .SWING_TC_HOT(SIDES_SWING_HOT),
                  .ZERO_TC_COLD(SIDES_ZERO_COLD), .ZERO_TC_HOT(SIDES_ZERO_HOT)) dut_sides (
        .prf_dbm (prf_dbm),
        .tap     (tap),
        .avg     (avg),
        .temp_c  (temp_c),
        .en      (en),
        .zcode   (zcode),
        .scode   (scode),
        .vout    (vout_sides)
    );

    //------------------------------------------------------------------
    // Arithmetic
    //------------------------------------------------------------------
    // Icarus offers $abs, $min and $max, Verilator does not.
    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic real larger(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function automatic real smaller(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    // False for NaN and for either infinity, read from the bits below
    // the sign, because Verilator folds x - x == 0.0 to true
    function automatic bit finite(input real x);
        logic [62:0] bits;
        bits = 63'($realtobits(x));
        return bits < 63'h7ff0_0000_0000_0000;
    endfunction

    //------------------------------------------------------------------
    // Expected values
    //------------------------------------------------------------------
    function automatic real expected_with(input real dbm, input logic [3:0] z, input logic [3:0] s, input bit pa,
                                          input real temp, input real swing_cold, input real swing_hot,
                                          input real zero_cold, input real zero_hot);
        real power_mw, dt, gain, shift;
        power_mw = (dbm <= -100.0) ? 0.0 : $pow(10.0, dbm / 10.0);
        dt       = temp - 27.0;
        gain     = $pow(10.0, dt * ((dt < 0.0) ? swing_cold : swing_hot) / 10.0);
        shift    = dt * ((dt < 0.0) ? zero_cold : zero_hot);
        return (R_LOAD_0 + s * R_LOAD_STEP)
             * (I_ZERO_0 + z * I_ZERO_STEP + gain * (pa ? K_DETECT_PA : K_DETECT) * power_mw)
             + V_OFFSET + shift;
    endfunction

    function automatic real expected_at(input real dbm, input logic [3:0] z, input logic [3:0] s, input bit pa,
                                        input real temp);
        return expected_with(dbm, z, s, pa, temp, SWING_TC_COLD, SWING_TC_HOT,
                             ZERO_TC_COLD, ZERO_TC_HOT);
    endfunction

    function automatic real expected(input real dbm, input logic [3:0] z, input logic [3:0] s, input bit pa);
        return expected_at(dbm, z, s, pa, 27.0);
    endfunction

    // Step response of two poles in cascade, and the time at which it
    // reaches a fraction of the step
    function automatic real cascade(input real t, input real tau_a, input real tau_b);
        return 1.0 - (tau_b * $exp(-t / tau_b) - tau_a * $exp(-t / tau_a)) / (tau_b - tau_a);
    endfunction

    function automatic real cascade_time(input real fraction, input real tau_a, input real tau_b);
        real low, high, middle;
        low  = 0.0;
        high = 20.0 * (tau_a + tau_b);
        repeat (100) begin
            middle = 0.5 * (low + high);
            if (cascade(middle, tau_a, tau_b) < fraction)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Distance of vout from a target, huge when vout is not finite
    function automatic real deviation(input real target);
        return finite(vout) ? magnitude(vout - target) : 1.0e9;
    endfunction

    function automatic real deviation_sides(input real target);
        return finite(vout_sides) ? magnitude(vout_sides - target) : 1.0e9;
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
    realtime t_fall;                   // en low from time zero
    int      disabled_samples = 0;
    real     disabled_worst   = 0.0;

    task automatic look();
        samples++;
        if (!finite(vout))
            bad_samples++;
        if (en !== 1'b1 && $realtime - t_fall > STEP) begin
            disabled_samples++;
            disabled_worst = larger(disabled_worst, deviation(0.0));
        end
    endtask

    initial begin
        t_fall = 0.0;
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

    //------------------------------------------------------------------
    // Wake and crossing monitors
    //------------------------------------------------------------------
    realtime t_rise;
    realtime wake_delay;               // rise to first nonzero vout
    bit      waking;

    initial begin
        wake_delay = -1.0;
        waking     = 1'b0;
    end

    // Blocking, so the watch reads them in the same time step
    /* verilator lint_off BLKSEQ */
    always @(negedge en)
        if (t_fall < 0.0)
            t_fall = $realtime;

    always @(posedge en) begin
        t_fall     = -1.0;
        t_rise     = $realtime;
        wake_delay = -1.0;
        waking     = 1'b1;
    end
    /* verilator lint_on BLKSEQ */

    always @(vout)
        if (waking && vout != 0.0) begin
            wake_delay = $realtime - t_rise;
            waking     = 1'b0;
        end

    // Crossing time interpolated between the two updates around it, so
    // a rounding error at the level does not cost a whole step
    bit      watch_armed;
    bit      watch_rising;
    real     watch_level;
    real     watch_value;
    realtime watch_last;
    realtime watch_time;

    initial watch_armed = 1'b0;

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

    // Time for a step of power to reach 63.2% of its swing, against the
    // one pole of the fast mode or the two poles of the averaging mode
    task automatic check_pole(input string name, input real from_dbm, input real to_dbm,
                              input realtime settle, input real tau_expected);
        real     v_from, v_to;
        realtime t_edge, tau_seen;
        bit      ok;
        prf_dbm = from_dbm;
        #(settle);
        v_from       = expected(from_dbm, zcode, scode, tap);
        v_to         = expected(to_dbm, zcode, scode, tap);
        watch_level  = v_from + (v_to - v_from) * (1.0 - $exp(-1.0));
        watch_rising = v_to > v_from;
        watch_value  = vout;
        watch_time   = -1.0;
        t_edge       = $realtime;
        watch_last   = t_edge;
        watch_armed  = 1'b1;
        prf_dbm      = to_dbm;
        #(10.0 * tau_expected * 1s);
        watch_armed = 1'b0;
        tau_seen    = watch_time < 0.0 ? -1.0 : watch_time - t_edge;
        ok = watch_time >= 0.0 && magnitude(tau_seen / (tau_expected * 1s) - 1.0) <= TAU_TOLERANCE;
        report(name, ok, $sformatf("63.2%% of the %0.0f to %0.0f dBm step after %0.2f ns (%0.1f ns +/- %0.0f%%)",
                                   from_dbm, to_dbm, tau_seen, tau_expected * 1s,
                                   100.0 * TAU_TOLERANCE));
    endtask

    // Settled law over a power range at the present tap and mode
    task automatic check_law(input string name, input real from_dbm, input int count,
                             input realtime settle);
        real error_worst, step_least, previous;
        bit  rising, ok;
        error_worst = 0.0;
        step_least  = 1.0e9;
        rising      = 1'b1;
        previous    = 0.0;
        for (int i = 0; i < count; i++) begin
            prf_dbm = from_dbm + i;
            #(settle);
            error_worst = larger(error_worst, deviation(expected(prf_dbm, zcode, scode, tap)));
            if (i > 0) begin
                rising     = rising && vout > previous;
                step_least = smaller(step_least, vout - previous);
            end
            previous = vout;
        end
        ok = rising && finite(step_least) && error_worst <= V_TOLERANCE;
        report(name, ok, $sformatf("worst error %0.6f mV, smallest 1 dB step %0.3f mV, %0.0f to %0.0f dBm",
                                   1e3 * error_worst, 1e3 * step_least, from_dbm,
                                   from_dbm + count - 1));
    endtask

    // Worst output just after an input turned unknown and 20 steps on
    task automatic hold_unknown(inout real worst);
        repeat (2) begin
            #(STEP / 4);
            worst = larger(worst, deviation(0.0));
            #(20 * STEP);
        end
    endtask

    //------------------------------------------------------------------
    // Sequence
    //------------------------------------------------------------------
    // Stimulus changes half a step off the model's update grid, so no
    // input moves at the same time as a tick.
    real codes[16];

    initial begin : stimulus
        real     error_worst, step_least, value, v_before, v_jump, v_far, v_start, v_target;
        realtime t_probe;
        bit      rising, ok;
        string   covered;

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

        // Envelope pole, fast mode
        check_pole("pole_rise", -20.0, -5.0, SETTLE, TAU);
        check_pole("pole_fall", -5.0, -20.0, SETTLE, TAU);

        // Settled law at each tap, fast mode
        check_law("law_line", -20.0, 16, SETTLE);
        tap = 1'b1;
        check_law("law_pa", -5.0, 16, SETTLE);
        tap = 1'b0;

        // No carrier at and below -100 dBm
        error_worst = 0.0;
        for (int i = 0; i < 3; i++) begin
            prf_dbm = -100.0 - 20.0 * i;
            #(SETTLE);
            error_worst = larger(error_worst, deviation(expected(-200.0, zcode, scode, 1'b0)));
        end
        report("no_carrier", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV at -100, -120 and -140 dBm", 1e3 * error_worst));

        // Averaging pole: the envelope pole followed by the filter's
        avg = 1'b1;
        check_pole("avg_pole_rise", -20.0, -5.0, SETTLE_AVG,
                   cascade_time(1.0 - $exp(-1.0), TAU, TAU_AVG));
        check_pole("avg_pole_fall", -5.0, -20.0, SETTLE_AVG,
                   cascade_time(1.0 - $exp(-1.0), TAU, TAU_AVG));

        // Settled output in the averaging mode, each tap
        error_worst = 0.0;
        for (int i = 0; i < 2; i++) begin
            tap     = (i == 1);
            prf_dbm = (i == 1) ? 10.0 : -5.0;
            #(SETTLE_AVG);
            error_worst = larger(error_worst, deviation(expected(prf_dbm, zcode, scode, tap)));
        end
        report("avg_settled", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV at -5 dBm line tap and +10 dBm PA tap",
                         1e3 * error_worst));
        tap = 1'b0;
        avg = 1'b0;

        // Fast to averaging and back under a held power. The filter
        // holds the output, so the averaging output starts one buffer
        // offset above it, relaxes to the settled level, and the fast
        // mode takes over at that level.
        prf_dbm = -8.0;
        #(SETTLE_PRE);
        v_before = vout;
        avg      = 1'b1;
        #(STEP);
        v_jump = vout - v_before;
        ok = magnitude(v_jump - V_OFFSET) <= V_TOLERANCE;
        report("avg_enter", ok, $sformatf("output moved %0.4f mV one step after avg rose (%0.4f mV)",
                                          1e3 * v_jump, 1e3 * V_OFFSET));
        #(SETTLE_AVG);
        value = deviation(v_before);
        avg   = 1'b0;
        #(STEP);
        error_worst = larger(value, deviation(v_before));
        report("avg_hold", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV against the fast level, settled in averaging and one step after avg fell",
                         1e3 * error_worst));

        // Precharge pole: the filter follows a fast-mode step through
        // the envelope pole and its own, and avg rising shows its state
        // one time constant on
        prf_dbm = -20.0;
        #(SETTLE_PRE);
        v_start  = vout;
        prf_dbm  = -5.0;
        t_probe  = TAU_PRE * 1s;
        #(t_probe);
        v_target = expected(-5.0, zcode, scode, 1'b0);
        avg      = 1'b1;
        #(STEP);
        value = v_start + (v_target - v_start) * cascade(t_probe / 1s, TAU, TAU_PRE) + V_OFFSET;
        ok = finite(vout) && magnitude(vout - value) <= 0.01 * magnitude(v_target - v_start);
        report("precharge_pole", ok,
               $sformatf("output %0.3f mV one step after avg rose %0.0f ns into a -20 to -5 dBm step (%0.3f mV +/- 1%% of the step)",
                         1e3 * vout, t_probe, 1e3 * value));

        // Averaging to fast mid-way: the output is the load node's at once
        #(SETTLE_AVG);
        prf_dbm = -20.0;
        #(2.0 * TAU_AVG * 1s);
        v_far = deviation(expected(-20.0, zcode, scode, 1'b0));
        avg   = 1'b0;
        #(STEP);
        value = deviation(expected(-20.0, zcode, scode, 1'b0));
        ok = v_far > 100.0 * V_TOLERANCE && value <= V_TOLERANCE;
        report("avg_leave", ok,
               $sformatf("error %0.6f mV one step after avg fell, %0.3f mV before",
                         1e3 * value, 1e3 * v_far));

        // Temperature laws at -8 dBm and with no carrier, each tap, on the
        // fitted slopes and on the second model's distinct ones
        error_worst = 0.0;
        value       = 0.0;
        for (int i = 0; i < 8; i++) begin
            temp_c  = (i % 2 == 0) ? HOT_C : COLD_C;
            tap     = (i / 2) % 2 == 1;
            prf_dbm = (i < 4) ? (tap ? 7.0 : -8.0) : -120.0;
            #(SETTLE);
            error_worst = larger(error_worst,
                                 deviation(expected_at(prf_dbm, zcode, scode, tap, temp_c)));
            value = larger(value, deviation_sides(
                expected_with(prf_dbm, zcode, scode, tap, temp_c, SIDES_SWING_COLD,
                              SIDES_SWING_HOT, SIDES_ZERO_COLD, SIDES_ZERO_HOT)));
        end
        temp_c = 27.0;
        tap    = 1'b0;
        report("temperature_fit", error_worst <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV at 0 and 85 C, each tap, carrier and none, fitted slopes",
                         1e3 * error_worst));
        report("temperature_sides", value <= V_TOLERANCE,
               $sformatf("worst error %0.6f mV at 0 and 85 C, slopes distinct on each side",
                         1e3 * value));

        // The fitted terms are large enough for the check above to see a
        // swapped sign or a factor of 2 in either term. The fitted swing
        // slopes are nearly equal on both sides, so a swapped side is
        // judged on the second model's distinct slopes.
        step_least = 1.0e9;
        for (int side = 0; side < 2; side++) begin
            value = (side == 1) ? HOT_C : COLD_C;
            v_target = expected_with(-8.0, 4'd8, 4'd8, 1'b0, value, SIDES_SWING_COLD,
                                     SIDES_SWING_HOT, SIDES_ZERO_COLD, SIDES_ZERO_HOT);
            step_least = smaller(step_least, magnitude(v_target - expected_with(
                -8.0, 4'd8, 4'd8, 1'b0, value, SIDES_SWING_HOT, SIDES_SWING_COLD,
                SIDES_ZERO_COLD, SIDES_ZERO_HOT)));
            step_least = smaller(step_least, magnitude(v_target - expected_with(
                -8.0, 4'd8, 4'd8, 1'b0, value, SIDES_SWING_COLD, SIDES_SWING_HOT,
                SIDES_ZERO_HOT, SIDES_ZERO_COLD)));
            v_target = expected_at(-8.0, 4'd8, 4'd8, 1'b0, value);
            step_least = smaller(step_least, magnitude(v_target - expected_with(
                -8.0, 4'd8, 4'd8, 1'b0, value, -SWING_TC_COLD, -SWING_TC_HOT, ZERO_TC_COLD, ZERO_TC_HOT)));
            step_least = smaller(step_least, magnitude(v_target - expected_with(
                -8.0, 4'd8, 4'd8, 1'b0, value, SWING_TC_COLD, SWING_TC_HOT, -ZERO_TC_COLD, -ZERO_TC_HOT)));
            step_least = smaller(step_least, magnitude(v_target - expected_with(
                -8.0, 4'd8, 4'd8, 1'b0, value, 2.0 * SWING_TC_COLD, 2.0 * SWING_TC_HOT,
                ZERO_TC_COLD, ZERO_TC_HOT)));
            step_least = smaller(step_least, magnitude(v_target - expected_with(
                -8.0, 4'd8, 4'd8, 1'b0, value, SWING_TC_COLD, SWING_TC_HOT,
                2.0 * ZERO_TC_COLD, 2.0 * ZERO_TC_HOT)));
        end
        report("temperature_reach", step_least >= 10.0 * V_TOLERANCE,
               $sformatf("smallest output change from a swapped side or sign or a doubled slope %0.4f mV",
                         1e3 * step_least));

        // Swing code with carrier
        prf_dbm     = -10.0;
        error_worst = 0.0;
        step_least  = 1.0e9;
        rising      = 1'b1;
        for (int s = 0; s < 16; s++) begin
            scode = 4'(s);
            #(SETTLE);
            codes[s]    = vout;
            error_worst = larger(error_worst, deviation(expected(prf_dbm, zcode, scode, 1'b0)));
            if (s > 0) begin
                rising     = rising && codes[s] > codes[s - 1];
                step_least = smaller(step_least, codes[s] - codes[s - 1]);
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
            zcode = 4'(z);
            #(SETTLE);
            codes[z]    = vout;
            error_worst = larger(error_worst, deviation(expected(prf_dbm, zcode, scode, 1'b0)));
            if (z > 0) begin
                rising     = rising && codes[z] > codes[z - 1];
                step_least = smaller(step_least, codes[z] - codes[z - 1]);
            end
        end
        ok = rising && finite(step_least) && error_worst <= V_TOLERANCE;
        report("zero_code", ok, $sformatf("smallest step %0.3f mV, worst error %0.6f mV, no carrier",
                                          1e3 * step_least, 1e3 * error_worst));
        zcode = 4'd8;

        // Unknown inputs pull the output low, then recover. Verilator
        // holds two states only, so an X or Z there is a known level and
        // only the NaN inputs can be checked.
        $display("INFO  unknown_input      one model error from each of the two models expected below");
        prf_dbm = -5.0;
        #(SETTLE);
        error_worst = 0.0;
`ifndef VERILATOR
        covered = "X zcode, Z scode, X tap, Z avg, NaN prf_dbm, NaN temp_c and X en";
        zcode = 4'b10x0;
        hold_unknown(error_worst);
        zcode = 4'd8;
        scode = 4'bz000;
        hold_unknown(error_worst);
        scode = 4'd8;
        tap = 1'bx;
        hold_unknown(error_worst);
        tap = 1'b0;
        avg = 1'bz;
        hold_unknown(error_worst);
        avg = 1'b0;
`else
        covered = "NaN prf_dbm and NaN temp_c (two-state simulator, no X or Z)";
`endif
        prf_dbm = $sqrt(-1.0);
        hold_unknown(error_worst);
        prf_dbm = -5.0;
        temp_c = $sqrt(-1.0);
        hold_unknown(error_worst);
        temp_c = 27.0;
`ifndef VERILATOR
        en = 1'bx;
        hold_unknown(error_worst);
        en = 1'b1;
        #(WAKE + SETTLE);
`else
        #(SETTLE);
`endif
        value = deviation(expected(prf_dbm, zcode, scode, 1'b0));
        ok = error_worst == 0.0 && value <= V_TOLERANCE;
        report("unknown_input", ok,
               $sformatf("worst |vout| %0.4f mV under %s, %0.6f mV error after",
                         1e3 * error_worst, covered, 1e3 * value));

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
