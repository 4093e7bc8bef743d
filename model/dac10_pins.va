// Pin-driven view of the DAC network, for chip-level netlists
`include "disciplines.vams"
`include "dac10_network.vams"

// A pin reads high above half of dvdd. The comparison is static, since OpenVAF
// models are continuous-time only, and the pins draw no current.
`define HIGH(pin) (V(pin) > V(dvdd) / 2.0)

module dac10_pins(dvdd, vref, vcm, vret, out,
        code9, code8, code7, code6, code5, code4, code3, code2, code1, code0,
        trim1_0, trim1_1, trim1_2, trim1_3, trim2_0, trim2_1, trim2_2, trim2_3,
        trim3_0, trim3_1, trim3_2, trim3_3, trim4_0, trim4_1, trim4_2, trim4_3,
        trim5_0, trim5_1, trim5_2, trim5_3, trim6_0, trim6_1, trim6_2, trim6_3,
        trim7_0, trim7_1, trim7_2, trim7_3,
        offset5, offset4, offset3, offset2, offset1, offset0);
    inout dvdd, vref, vcm, vret, out;
    input code9, code8, code7, code6, code5, code4, code3, code2, code1, code0;
    input trim1_0, trim1_1, trim1_2, trim1_3, trim2_0, trim2_1, trim2_2, trim2_3;
    input trim3_0, trim3_1, trim3_2, trim3_3, trim4_0, trim4_1, trim4_2, trim4_3;
    input trim5_0, trim5_1, trim5_2, trim5_3, trim6_0, trim6_1, trim6_2, trim6_3;
    input trim7_0, trim7_1, trim7_2, trim7_3;
    input offset5, offset4, offset3, offset2, offset1, offset0;
    electrical dvdd, vref, vcm, vret, out;
    electrical code9, code8, code7, code6, code5, code4, code3, code2, code1, code0;
    electrical trim1_0, trim1_1, trim1_2, trim1_3, trim2_0, trim2_1, trim2_2, trim2_3;
    electrical trim3_0, trim3_1, trim3_2, trim3_3, trim4_0, trim4_1, trim4_2, trim4_3;
    electrical trim5_0, trim5_1, trim5_2, trim5_3, trim6_0, trim6_1, trim6_2, trim6_3;
    electrical trim7_0, trim7_1, trim7_2, trim7_3;
    electrical offset5, offset4, offset3, offset2, offset1, offset0;
    `NETWORK_NODES

    `NETWORK_PARAMETERS

    // codes read from the pins
    integer code, trim1, trim2, trim3, trim4, trim5, trim6, trim7, offset;

    analog begin
        code = 512 * `HIGH(code9) + 256 * `HIGH(code8) + 128 * `HIGH(code7)
            + 64 * `HIGH(code6) + 32 * `HIGH(code5) + 16 * `HIGH(code4)
            + 8 * `HIGH(code3) + 4 * `HIGH(code2) + 2 * `HIGH(code1) + `HIGH(code0);
        trim1 = 8 * `HIGH(trim1_3) + 4 * `HIGH(trim1_2) + 2 * `HIGH(trim1_1) + `HIGH(trim1_0);
        trim2 = 8 * `HIGH(trim2_3) + 4 * `HIGH(trim2_2) + 2 * `HIGH(trim2_1) + `HIGH(trim2_0);
        trim3 = 8 * `HIGH(trim3_3) + 4 * `HIGH(trim3_2) + 2 * `HIGH(trim3_1) + `HIGH(trim3_0);
        trim4 = 8 * `HIGH(trim4_3) + 4 * `HIGH(trim4_2) + 2 * `HIGH(trim4_1) + `HIGH(trim4_0);
        trim5 = 8 * `HIGH(trim5_3) + 4 * `HIGH(trim5_2) + 2 * `HIGH(trim5_1) + `HIGH(trim5_0);
        trim6 = 8 * `HIGH(trim6_3) + 4 * `HIGH(trim6_2) + 2 * `HIGH(trim6_1) + `HIGH(trim6_0);
        trim7 = 8 * `HIGH(trim7_3) + 4 * `HIGH(trim7_2) + 2 * `HIGH(trim7_1) + `HIGH(trim7_0);
        offset = 32 * `HIGH(offset5) + 16 * `HIGH(offset4) + 8 * `HIGH(offset3)
            + 4 * `HIGH(offset2) + 2 * `HIGH(offset1) + `HIGH(offset0);

        `NETWORK
    end
endmodule
