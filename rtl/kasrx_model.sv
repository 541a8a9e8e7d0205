`timescale 1ns / 1ps

// Real-number model of the kasrx in-phase channel at baseband. rf_in is the antenna-pin voltage
// seen at the LO: a tone of amplitude A at f_LO + f gives A cos(2 pi f t). Each parameter is a
// figure that the rx bench measures on the blocks at its corner and seed; the defaults are its
// typical figures at the nominal seed. VOS_LO is not measured there and defaults to zero.
module kasrx_model #(
    // lna and mixer at 2.44 GHz
    parameter real GM        = 62.3e-3,    // S, pin voltage to lna_out current, output shorted
    parameter real SHARE     = 1.852,      // quad current over the shorted lna_out current

    // tia with the lo running, inputs terminated by r_bb
    parameter real ZT        = 2874.0,     // ohm, output over inp minus inn current, at dc
    parameter real POLE      = 1.458e6,    // Hz

    // noise gain of the ota offset
    parameter real RF        = 3189.0,     // ohm, one side
    parameter real R_BB      = 259.9,      // ohm, running mixer across inp and inn
    parameter real R_REPLICA = 269.2,      // ohm, replica with its switch

    // offsets and trim dac, differential at the output
    parameter real VOS_OTA   = 0.0,        // V, input referred
    parameter real V_MID     = 0.0,        // V, at the mid code with no ota offset
    parameter real STEP5     = 103.41e-3,  // V, code 100000 against 000000
    parameter real STEP4     = 51.74e-3,   // V, each lower bit set on the mid code
    parameter real STEP3     = 25.87e-3,
    parameter real STEP2     = 12.96e-3,
    parameter real STEP1     = 6.487e-3,
    parameter real STEP0     = 3.247e-3,
    parameter real HALF_STEP = -1.624e-3,
    parameter real VOS_COMP  = 0.0,        // V, bbp - bbn at which the decision turns high
    parameter real VOS_LO    = 0.0,        // V, added while the lo runs

    parameter real VCM       = 0.306,
    parameter real TIME_STEP = 1.0         // ns
) (
    input  real        rf_in,
    input  logic       lo_run,
    input  logic       lo_on,
    input  logic       lna_on,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       strobe,
    output real        bbp,
    output real        bbn,
    output logic       decision
);

    localparam real PI = 3.14159265358979;

    // mismatch of one die; a testbench may set these between calibrations
    real vos_ota  = VOS_OTA;
    real vos_comp = VOS_COMP;
    real vos_lo   = VOS_LO;
    real v_mid    = V_MID;
    real step [0:5] = '{STEP0, STEP1, STEP2, STEP3, STEP4, STEP5};
    real half_step = HALF_STEP;

    real output_v = 0.0;

    // ota offset: noise gain 1 + 2 Rf G, with G the conductance across inp and inn
    function automatic real noise_gain(input logic running, input logic replica_off);
        real conductance;
        conductance = (running ? 1.0 / R_BB : 0.0) + (replica_off ? 0.0 : 1.0 / R_REPLICA);
        return 1.0 + 2.0 * RF * conductance;
    endfunction

    // output offset of the state. vos_lo is the charge that the switch pairs pump between inp and
    // inn while the lo runs (rfp and rfn float at dc), apart from the noise-gain change.
    function automatic real offset(input logic running, input logic replica_off);
        return vos_ota * noise_gain(running, replica_off) + (running ? vos_lo : 0.0);
    endfunction

    // trim dac
    function automatic real dac_output(input logic [5:0] trial, input logic half_on);
        real sum;
        sum = v_mid + (trial[5] ? 0.0 : -step[5]) + (half_on ? half_step : 0.0);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (trial[bit_index])
                sum += step[bit_index];
        return sum;
    endfunction

    // commutated lna current, (2/pi) of it differential, into the transimpedance; lna_on low
    // mutes the lna at its cascode gate
    function automatic real signal_output(input logic running, input logic amplifying, input real pin);
        return running && amplifying ? (2.0 / PI) * GM * SHARE * ZT * pin : 0.0;
    endfunction

    // channel pole
    always #(TIME_STEP) begin
        real target;
        target = offset(lo_run, lo_on) + dac_output(code, half) + signal_output(lo_run, lna_on, rf_in);
        output_v += (target - output_v) * (1.0 - $exp(-2.0 * PI * POLE * TIME_STEP * 1e-9));
    end

    assign bbp = VCM + output_v / 2.0;
    assign bbn = VCM - output_v / 2.0;

    // comparator, decided on the rising strobe
    initial decision = 1'b0;
    always @(posedge strobe)
        decision <= (bbp - bbn) > vos_comp;

endmodule
