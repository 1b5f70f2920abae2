//======================================================================
// kited.sv  Real-number model of the KITED detector
//======================================================================
// The file keeps the name kited.sv, which every driver of kited_model
// uses, so the file-name lint rule is waived for this module.
/* verilator lint_off DECLFILENAME */
module kited_model #(
    // Fit of the model bench in `signoff run signoff/kited.toml` at tt
    // (bench/model.tcl) on the extracted kited_core and the other cells'
    // schematics, trimmed codes z = 9, s = 6; T_STEP is the model's own
    parameter real R_LOAD_0      = 30.73e3,   // load resistance at s = 0 (ohm)
    parameter real R_LOAD_STEP   = 2.408e3,   // load added per swing code step (ohm)
    parameter real I_ZERO_0      = 0.3864e-6, // fold current, no carrier, z = 0 (A)
    parameter real I_ZERO_STEP   = 0.2969e-6, // zero DAC current per code step (A)
    parameter real K_DETECT      = 14.34e-6,  // line tap, detected current per mW (A/mW)
    parameter real K_DETECT_PA   = 0.4549e-6, // PA-output tap, detected current per mW (A/mW)
    parameter real V_OFFSET      = 2.558e-3,  // output buffer offset (V)
    parameter real TAU           = 13.61e-9,  // envelope pole (s)
    parameter real TAU_AVG       = 0.968e-6,  // averaging filter pole (s)
    parameter real TAU_PRE       = 3.300e-6,  // filter precharge in the fast mode (s)
    parameter real T_WAKE        = 0.919e-6,  // output held low after en rises (s)
    parameter real T_STEP        = 0.5e-9,    // update interval (s)
    parameter real SWING_TC_COLD = -0.01572,  // swing change per K below 27 C (dB/K)
    parameter real SWING_TC_HOT  = -0.01575,  // swing change per K above 27 C (dB/K)
    parameter real ZERO_TC_COLD  = 19.7e-6,   // zero-level change per K below 27 C (V/K)
    parameter real ZERO_TC_HOT   = 33.6e-6    // zero-level change per K above 27 C (V/K)
) (
    input  real        prf_dbm,               // available power at the tap in use (dBm), none at -100 or below
    input  logic       tap,                   // 0 line tap (rf), 1 PA-output tap (rfpa)
    input  logic       avg,                   // 1 averaging mode
    input  real        temp_c,                // die temperature (C)
    input  logic       en,
    input  logic [3:0] zcode,
    input  logic [3:0] scode,
    output real        vout
);
    timeunit 1ns;
    timeprecision 1ps;

    //------------------------------------------------------------------
    // Parameter checks
    //------------------------------------------------------------------
    // A zero update interval would stall the simulation at time zero.
    initial begin
        if (!(T_STEP > 0.0 && TAU > 0.0 && TAU_AVG > 0.0 && TAU_PRE > 0.0 && T_WAKE >= 0.0))
            $fatal(1, "kited_model: T_STEP and the poles must be positive and T_WAKE not negative");
    end

    //------------------------------------------------------------------
    // Settled output
    //------------------------------------------------------------------
    // vout settles to R_L(s) (I_Z0 + z I_ZU + g(T) K_tap P) + V_OFFSET + dV0(T).
    // The buffer's offset is added at the output, after the mode switch,
    // as in the circuit.
    function automatic real load_resistance();
        return R_LOAD_0 + scode * R_LOAD_STEP;
    endfunction

    function automatic real carrier_mw();
        return (prf_dbm <= -100.0) ? 0.0 : 10.0 ** (prf_dbm / 10.0);
    endfunction

    function automatic real detect_gain();
        return tap ? K_DETECT_PA : K_DETECT;
    endfunction

    // Temperature laws
    // Each term has its own slope on either side of 27 C, where the part
    // is trimmed.
    function automatic real swing_gain();
        real dt;
        dt = temp_c - 27.0;
        return 10.0 ** (dt * ((dt < 0.0) ? SWING_TC_COLD : SWING_TC_HOT) / 10.0);
    endfunction

    function automatic real zero_shift();
        real dt;
        dt = temp_c - 27.0;
        return dt * ((dt < 0.0) ? ZERO_TC_COLD : ZERO_TC_HOT);
    endfunction

    function automatic real settled_load();
        return load_resistance() * (I_ZERO_0 + zcode * I_ZERO_STEP
                                    + swing_gain() * detect_gain() * carrier_mw())
             + zero_shift();
    endfunction

    //------------------------------------------------------------------
    // Unknown inputs
    //------------------------------------------------------------------
    // Reported once when an input turns X, Z or NaN, and again only
    // after every input has been known in between.
    bit input_fault = 1'b0;

    // NaN is read from the bits, because Verilator folds x == x to true.
    // Without the sign bit, a NaN lies above the pattern of infinity.
    function automatic bit not_a_number(input real x);
        logic [62:0] bits;
        bits = 63'($realtobits(x));
        return bits > 63'h7ff0_0000_0000_0000;
    endfunction

    // The reduction XOR is X for any X or Z bit. It stands in for
    // $isunknown, which Icarus 13 gets wrong on a concatenation.
    task automatic check_inputs();
        if (^{en, tap, avg, zcode, scode} !== 1'bx && !not_a_number(prf_dbm) && !not_a_number(temp_c))
            input_fault = 1'b0;
        else if (!input_fault) begin
            input_fault = 1'b1;
            $error("kited_model: unknown input (en %b, tap %b, avg %b, zcode %b, scode %b, prf_dbm %g, temp_c %g), vout pulled to 0 V",
                   en, tap, avg, zcode, scode, prf_dbm, temp_c);
        end
    endtask

    //------------------------------------------------------------------
    // Enable and wake hold
    //------------------------------------------------------------------
    // An enable tied high from time zero counts as a rise at time zero.
    realtime t_awake;

    initial t_awake = T_WAKE * 1s;

    // Blocking, so an update tick later in the same time step already
    // holds the output
    /* verilator lint_off BLKSEQ */
    always @(posedge en)
        t_awake = $realtime + T_WAKE * 1s;
    /* verilator lint_on BLKSEQ */

    // The reals are watched through their bits, because a NaN compares
    // unequal to itself and Verilator would then wake this block forever.
    always @(en, tap, avg, zcode, scode, $realtobits(prf_dbm), $realtobits(temp_c)) begin
        check_inputs();
        if (input_fault || en !== 1'b1)
            vout = 0.0;
    end

    //------------------------------------------------------------------
    // Envelope pole and averaging filter
    //------------------------------------------------------------------
    // load_state is the load node and filter_state the filter capacitor,
    // both as buffer input levels. In the fast mode the filter is
    // precharged from the output, so it holds the reading plus the
    // buffer's offset; on avg rising the output starts from it, one
    // offset above the settled level, and on avg falling it is the load
    // node's again at the next update.
    localparam real ALPHA     = 1.0 - $exp(-T_STEP / TAU);
    localparam real ALPHA_AVG = 1.0 - $exp(-T_STEP / TAU_AVG);
    localparam real ALPHA_PRE = 1.0 - $exp(-T_STEP / TAU_PRE);

    real load_state;
    real filter_state;

    initial begin
        load_state   = 0.0;
        filter_state = 0.0;
        vout         = 0.0;
    end

    // The wake comparison allows half the time precision, because the
    // hold end is a sum of converted reals and may miss its tick by a
    // rounding error.
    always #(T_STEP * 1s) begin
        check_inputs();
        if (input_fault || en !== 1'b1 || $realtime < t_awake - 0.5ps) begin
            load_state   = 0.0;
            filter_state = 0.0;
            vout         = 0.0;
        end else begin
            load_state += (settled_load() - load_state) * ALPHA;
            if (avg) begin
                filter_state += (load_state - filter_state) * ALPHA_AVG;
                vout = filter_state + V_OFFSET;
            end else begin
                vout = load_state + V_OFFSET;
                filter_state += (vout - filter_state) * ALPHA_PRE;
            end
        end
    end

endmodule
/* verilator lint_on DECLFILENAME */
