// Continuous-time behavioural model of the GAUSE attenuator and electrode driver.

`include "disciplines.vams"
`include "constants.vams"

module gause(VDD, VSS, VREFP, VREFN, VCM, IBIAS, TONE, CLK, ATT3, ATT2, ATT1, ATT0, EN, TEST_EN,
             TEST_STEP, RST_N, ELEC, ATEST);
    inout VDD, VSS, VREFP, VREFN, VCM, IBIAS, TONE, CLK, ATT3, ATT2, ATT1, ATT0, EN, TEST_EN,
          TEST_STEP, RST_N, ELEC, ATEST;
    electrical VDD, VSS, VREFP, VREFN, VCM, IBIAS, TONE, CLK, ATT3, ATT2, ATT1, ATT0, EN, TEST_EN,
               TEST_STEP, RST_N, ELEC, ATEST;
    electrical top, balance, out, drive, DRV;

    // LADDER RATIOS, from benches/model_blocks.sp
    parameter real ratio_00 = 1.0;
    parameter real ratio_01 = 0.655523;
    parameter real ratio_02 = 0.434093;
    parameter real ratio_03 = 0.288116;
    parameter real ratio_04 = 0.191519;
    parameter real ratio_05 = 0.126025;
    parameter real ratio_06 = 0.0823964;
    parameter real ratio_07 = 0.055131;
    parameter real ratio_08 = 0.0362424;
    parameter real ratio_09 = 0.0240402;
    parameter real ratio_10 = 0.0157097;
    parameter real ratio_11 = 0.0105079;
    parameter real ratio_12 = 0.00693556;
    parameter real ratio_13 = 0.00459325;
    parameter real ratio_14 = 0.00300073;
    parameter real ratio_15 = 0.00199476;

    // LADDER AND CHOPPER, from benches/model_blocks.sp
    parameter real r0 = 1.2e6 from (0:inf);         // upper resistor with its replica, from the code-15 current
    parameter real rbalance = 1.14e6 from (0:inf);  // chopper balance branch to VCM, from the code-0 VREFN current
    parameter real cout = 0.5e-12 from [0:inf);     // OUT, from the ladder pole at code 0

    // FOLLOWER, from benches/model_follower.sp with its loop broken
    parameter real vos = 0.0;                       // input offset, from DRV at both references
    parameter real a0 = 1000.0 from (0:inf);        // DC gain, from DRV at both references and zout
    parameter real fp = 1.0e3 from (0:inf);         // dominant pole, from the loop gain's unity crossing
    parameter real rout = 1.0e5 from (0:inf);       // output resistance, from zout

    // REFMUX, from benches/model_blocks.sp
    parameter real rdiv = 1.0e5 from (0:inf);       // Rdivider, DRV to ELEC
    parameter real rref = 1.0e5 from (0:inf);       // Rref with its gate to VCM
    parameter real rtest = 1.0e4 from (0:inf);      // gate from ELEC to ATEST

    // Switch resistance of the chopper. It is kept small because the measured ratios already
    // hold the chopper's own gates.
    parameter real rswitch = 10.0 from (0:inf);
    parameter real threshold_width = 0.02 from (0:inf); // tanh width of a logic input, share of VDD
    parameter real gleak = 1e-12 from [0:inf);      // keeps nodes defined with every switch open

    real supply, half, width;
    real tone, enable, loopback, b3, b2, b1, b0;
    real ratio, conductance;

    // Weight of one code among the four ATT bits, each bit a level from 0 to 1
    analog function real weight;
        input code, b3, b2, b1, b0;
        integer code;
        real b3, b2, b1, b0;
        begin
            weight = ((code & 8) ? b3 : 1.0 - b3) * ((code & 4) ? b2 : 1.0 - b2)
                   * ((code & 2) ? b1 : 1.0 - b1) * ((code & 1) ? b0 : 1.0 - b0);
        end
    endfunction

    analog function real level;
        input v, half, width;
        real v, half, width;
        begin
            level = 0.5 * (1.0 + tanh((v - half) / width));
        end
    endfunction

    analog begin
        // LOGIC LEVELS
        supply = V(VDD, VSS);
        half = 0.5 * supply;
        width = threshold_width * supply + 1e-3;
        tone = level(V(TONE, VSS), half, width);
        enable = level(V(EN, VSS), half, width);
        loopback = level(V(TEST_EN, VSS), half, width);
        b3 = level(V(ATT3, VSS), half, width);
        b2 = level(V(ATT2, VSS), half, width);
        b1 = level(V(ATT1, VSS), half, width);
        b0 = level(V(ATT0, VSS), half, width);

        // CODE
        ratio = ratio_00 * weight(0, b3, b2, b1, b0) + ratio_01 * weight(1, b3, b2, b1, b0)
              + ratio_02 * weight(2, b3, b2, b1, b0) + ratio_03 * weight(3, b3, b2, b1, b0)
              + ratio_04 * weight(4, b3, b2, b1, b0) + ratio_05 * weight(5, b3, b2, b1, b0)
              + ratio_06 * weight(6, b3, b2, b1, b0) + ratio_07 * weight(7, b3, b2, b1, b0)
              + ratio_08 * weight(8, b3, b2, b1, b0) + ratio_09 * weight(9, b3, b2, b1, b0)
              + ratio_10 * weight(10, b3, b2, b1, b0) + ratio_11 * weight(11, b3, b2, b1, b0)
              + ratio_12 * weight(12, b3, b2, b1, b0) + ratio_13 * weight(13, b3, b2, b1, b0)
              + ratio_14 * weight(14, b3, b2, b1, b0) + ratio_15 * weight(15, b3, b2, b1, b0);

        // CHOPPER: TOP follows TONE, the balance branch is in antiphase
        I(VREFP, top) <+ enable * tone * V(VREFP, top) / rswitch;
        I(VREFN, top) <+ enable * (1.0 - tone) * V(VREFN, top) / rswitch;
        I(VREFN, balance) <+ enable * tone * V(VREFN, balance) / rswitch;
        I(VREFP, balance) <+ enable * (1.0 - tone) * V(VREFP, balance) / rswitch;
        I(balance, VCM) <+ V(balance, VCM) / rbalance;

        // LADDER: input conductance into VCM, and OUT as a source of ratio times TOP
        conductance = (1.0 - ratio) / r0;
        I(top, VCM) <+ conductance * V(top, VCM) + gleak * V(top, VCM);
        I(out, VCM) <+ (V(out, VCM) - ratio * V(top, VCM)) / (r0 * ratio + rswitch);
        I(out, VCM) <+ cout * ddt(V(out, VCM));

        // FOLLOWER: one pole, then the output resistance
        I(drive, VSS) <+ -a0 * (V(out, DRV) + vos);
        I(drive, VSS) <+ V(drive, VSS);
        I(drive, VSS) <+ ddt(V(drive, VSS)) / (`M_TWO_PI * fp);
        I(drive, DRV) <+ enable * V(drive, DRV) / rout;
        I(DRV, VSS) <+ gleak * V(DRV, VSS);

        // REFMUX
        I(DRV, ELEC) <+ V(DRV, ELEC) / rdiv;
        I(ELEC, VCM) <+ loopback * V(ELEC, VCM) / rref;
        I(ELEC, ATEST) <+ loopback * V(ELEC, ATEST) / rtest + gleak * V(ELEC, ATEST);

        // PINS THE MODEL DOES NOT USE
        I(IBIAS, VSS) <+ gleak * V(IBIAS, VSS);
        I(CLK, VSS) <+ gleak * V(CLK, VSS);
        I(TEST_STEP, VSS) <+ gleak * V(TEST_STEP, VSS);
        I(RST_N, VSS) <+ gleak * V(RST_N, VSS);
    end
endmodule
