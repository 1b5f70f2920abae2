//======================================================================
// kited.sv  Real-number model of the KITED detector
//======================================================================
module kited_model #(
    parameter real R_LOAD_0    = 30.4e3,   // load resistance at s = 0 (ohm)
    parameter real R_LOAD_STEP = 2.4e3,    // load added per swing code step (ohm)
    parameter real I_ZERO_0    = 0.42e-6,  // fold current, no carrier, z = 0 (A)
    parameter real I_ZERO_STEP = 0.295e-6, // zero DAC current per code step (A)
    parameter real K_DETECT    = 14.5e-6,  // detector current per mW of source power (A/mW)
    parameter real V_OFFSET    = 2.6e-3,   // output buffer offset (V)
    parameter real TAU         = 12.7e-9,  // envelope pole time constant (s)
    parameter real T_WAKE      = 0.89e-6,  // output held low after en rises (s)
    parameter real T_STEP      = 0.5e-9,   // update interval (s)
    // Die temperature and the laws that move the reading with it, from
    // 27 C, where the part is trimmed
    parameter real TEMP_C        = 27.0,   // die temperature (C)
    parameter real SWING_TC_COLD = -0.0159, // swing change per K below 27 C (dB/K)
    parameter real SWING_TC_HOT  = -0.0152, // swing change per K above 27 C (dB/K)
    parameter real ZERO_TC_COLD  = 49e-6,   // zero-level change per K below 27 C (V/K)
    parameter real ZERO_TC_HOT   = 35e-6    // zero-level change per K above 27 C (V/K)
) (
    input  real        prf_dbm,            // available source power (dBm), none at -100 or below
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
        if (!(T_STEP > 0.0 && TAU > 0.0 && T_WAKE >= 0.0))
            $fatal(1, "kited_model: T_STEP and TAU must be positive and T_WAKE not negative");
    end

    //------------------------------------------------------------------
    // Settled output
    //------------------------------------------------------------------
    function automatic real load_resistance();
        return R_LOAD_0 + scode * R_LOAD_STEP;
    endfunction

    function automatic real carrier_mw();
        return (prf_dbm <= -100.0) ? 0.0 : 10.0 ** (prf_dbm / 10.0);
    endfunction

    // Temperature laws: the detected part scales by the swing's change
    // in dB, and the zero level moves by a voltage, each with its own
    // slope on either side of 27 C.
    localparam real DT         = TEMP_C - 27.0;
    localparam real SWING_DB   = DT * ((DT < 0.0) ? SWING_TC_COLD : SWING_TC_HOT);
    localparam real SWING_GAIN = 10.0 ** (SWING_DB / 10.0);
    localparam real ZERO_SHIFT = DT * ((DT < 0.0) ? ZERO_TC_COLD : ZERO_TC_HOT);

    function automatic real settled_output();
        return load_resistance() * (I_ZERO_0 + zcode * I_ZERO_STEP
                                    + SWING_GAIN * K_DETECT * carrier_mw())
             + V_OFFSET + ZERO_SHIFT;
    endfunction

    //------------------------------------------------------------------
    // Unknown inputs
    //------------------------------------------------------------------
    // Reported once when an input turns X, Z or NaN, and again only
    // after every input has been known in between.
    bit input_fault = 1'b0;

    // The reduction XOR is X for any X or Z bit. It stands in for
    // $isunknown, which Icarus 13 gets wrong on a concatenation.
    task automatic check_inputs();
        if (^{en, zcode, scode} !== 1'bx && prf_dbm == prf_dbm)
            input_fault = 1'b0;
        else if (!input_fault) begin
            input_fault = 1'b1;
            $error("kited_model: unknown input (en %b, zcode %b, scode %b, prf_dbm %g), vout pulled to 0 V",
                   en, zcode, scode, prf_dbm);
        end
    endtask

    //------------------------------------------------------------------
    // Enable and wake hold
    //------------------------------------------------------------------
    // An enable tied high from time zero counts as a rise at time zero.
    realtime t_awake = T_WAKE * 1s;

    always @(posedge en)
        t_awake = $realtime + T_WAKE * 1s;

    always @(en, zcode, scode, prf_dbm) begin
        check_inputs();
        if (input_fault || en !== 1'b1)
            vout = 0.0;
    end

    //------------------------------------------------------------------
    // Envelope pole
    //------------------------------------------------------------------
    localparam real ALPHA = 1.0 - $exp(-T_STEP / TAU);

    initial vout = 0.0;

    // The wake comparison allows half the time precision, because the
    // hold end is a sum of converted reals and may miss its tick by a
    // rounding error.
    always #(T_STEP * 1s) begin
        check_inputs();
        if (input_fault || en !== 1'b1 || $realtime < t_awake - 0.5ps)
            vout = 0.0;
        else
            vout += (settled_output() - vout) * ALPHA;
    end

endmodule
