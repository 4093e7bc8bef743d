// Static network model of the 10-bit segmented R-2R DAC
`include "disciplines.vams"
`include "dac10_network.vams"

module dac10_model(vref, vcm, vret, out);
    inout vref, vcm, vret, out;
    electrical vref, vcm, vret, out;
    `NETWORK_NODES

    // codes
    (*type="instance"*) parameter integer code = 0 from [0:1023];
    (*type="instance"*) parameter integer trim1 = 7 from [0:15];
    (*type="instance"*) parameter integer trim2 = 7 from [0:15];
    (*type="instance"*) parameter integer trim3 = 7 from [0:15];
    (*type="instance"*) parameter integer trim4 = 7 from [0:15];
    (*type="instance"*) parameter integer trim5 = 7 from [0:15];
    (*type="instance"*) parameter integer trim6 = 7 from [0:15];
    (*type="instance"*) parameter integer trim7 = 7 from [0:15];
    (*type="instance"*) parameter integer offset = 32 from [0:63];

    `NETWORK_PARAMETERS

    analog begin
        `NETWORK
    end
endmodule
