// Network of the 10-bit segmented R-2R DAC, shared by the static and pin-driven views

// Thermometer leg: trim section, two units, switch pair
`define THERMO_LEG(k, section, trim0, trim1, trim2, trim3, leg, ron_sum, ron_ret, trim_code) \
    I(vref, top[k]) <+ V(vref, top[k]) * (1.0 / section \
        + ((trim_code >> 0) & 1) / trim0 + ((trim_code >> 1) & 1) / trim1 \
        + ((trim_code >> 2) & 1) / trim2 + ((trim_code >> 3) & 1) / trim3); \
    I(top[k], foot[k]) <+ V(top[k], foot[k]) / leg; \
    I(foot[k], sum) <+ V(foot[k], sum) * (((code >> 7) >= k) ? 1.0 / ron_sum : goff); \
    I(foot[k], vret) <+ V(foot[k], vret) * (((code >> 7) >= k) ? goff : 1.0 / ron_ret);

// Binary bit: two units from ladder node i, switch pair
`define BINARY_LEG(i, leg, ron_sum, ron_ret) \
    I(node[i], bfoot[i]) <+ V(node[i], bfoot[i]) / leg; \
    I(bfoot[i], sum) <+ V(bfoot[i], sum) * (((code >> i) & 1) ? 1.0 / ron_sum : goff); \
    I(bfoot[i], vret) <+ V(bfoot[i], vret) * (((code >> i) & 1) ? goff : 1.0 / ron_ret);

// Inner nodes
`define NETWORK_NODES \
    electrical sum, drive; \
    electrical [1:7] top, foot; \
    electrical [0:6] node, bfoot; \
    electrical termination;

// Defaults are the design's nominal values, as the model extraction reads them at tt and 27 C
// without mismatch. A trim or switch branch includes its switch's on-resistance, and gain is the
// op-amp's gain under the ladder's load, so rout is held small as the extraction holds it.
`define NETWORK_PARAMETERS \
    /* thermometer legs, ohms */ \
    parameter real t1_section = 4.65e3 from (0:inf); \
    parameter real t1_trim0 = 269e3 from (0:inf); \
    parameter real t1_trim1 = 134.5e3 from (0:inf); \
    parameter real t1_trim2 = 67.3e3 from (0:inf); \
    parameter real t1_trim3 = 33.6e3 from (0:inf); \
    parameter real t1_leg = 80e3 from (0:inf); \
    parameter real t1_sum = 465 from (0:inf); \
    parameter real t1_ret = 465 from (0:inf); \
    parameter real t2_section = 4.65e3 from (0:inf); \
    parameter real t2_trim0 = 269e3 from (0:inf); \
    parameter real t2_trim1 = 134.5e3 from (0:inf); \
    parameter real t2_trim2 = 67.3e3 from (0:inf); \
    parameter real t2_trim3 = 33.6e3 from (0:inf); \
    parameter real t2_leg = 80e3 from (0:inf); \
    parameter real t2_sum = 465 from (0:inf); \
    parameter real t2_ret = 465 from (0:inf); \
    parameter real t3_section = 4.65e3 from (0:inf); \
    parameter real t3_trim0 = 269e3 from (0:inf); \
    parameter real t3_trim1 = 134.5e3 from (0:inf); \
    parameter real t3_trim2 = 67.3e3 from (0:inf); \
    parameter real t3_trim3 = 33.6e3 from (0:inf); \
    parameter real t3_leg = 80e3 from (0:inf); \
    parameter real t3_sum = 465 from (0:inf); \
    parameter real t3_ret = 465 from (0:inf); \
    parameter real t4_section = 4.65e3 from (0:inf); \
    parameter real t4_trim0 = 269e3 from (0:inf); \
    parameter real t4_trim1 = 134.5e3 from (0:inf); \
    parameter real t4_trim2 = 67.3e3 from (0:inf); \
    parameter real t4_trim3 = 33.6e3 from (0:inf); \
    parameter real t4_leg = 80e3 from (0:inf); \
    parameter real t4_sum = 465 from (0:inf); \
    parameter real t4_ret = 465 from (0:inf); \
    parameter real t5_section = 4.65e3 from (0:inf); \
    parameter real t5_trim0 = 269e3 from (0:inf); \
    parameter real t5_trim1 = 134.5e3 from (0:inf); \
    parameter real t5_trim2 = 67.3e3 from (0:inf); \
    parameter real t5_trim3 = 33.6e3 from (0:inf); \
    parameter real t5_leg = 80e3 from (0:inf); \
    parameter real t5_sum = 465 from (0:inf); \
    parameter real t5_ret = 465 from (0:inf); \
    parameter real t6_section = 4.65e3 from (0:inf); \
    parameter real t6_trim0 = 269e3 from (0:inf); \
    parameter real t6_trim1 = 134.5e3 from (0:inf); \
    parameter real t6_trim2 = 67.3e3 from (0:inf); \
    parameter real t6_trim3 = 33.6e3 from (0:inf); \
    parameter real t6_leg = 80e3 from (0:inf); \
    parameter real t6_sum = 465 from (0:inf); \
    parameter real t6_ret = 465 from (0:inf); \
    parameter real t7_section = 4.65e3 from (0:inf); \
    parameter real t7_trim0 = 269e3 from (0:inf); \
    parameter real t7_trim1 = 134.5e3 from (0:inf); \
    parameter real t7_trim2 = 67.3e3 from (0:inf); \
    parameter real t7_trim3 = 33.6e3 from (0:inf); \
    parameter real t7_leg = 80e3 from (0:inf); \
    parameter real t7_sum = 465 from (0:inf); \
    parameter real t7_ret = 465 from (0:inf); \
    /* binary segment, ohms; the head carries the segment's fixed trim section */ \
    parameter real top_series = 44.15e3 from (0:inf); \
    parameter real b0_leg = 80e3 from (0:inf); \
    parameter real b1_leg = 80e3 from (0:inf); \
    parameter real b2_leg = 80e3 from (0:inf); \
    parameter real b3_leg = 80e3 from (0:inf); \
    parameter real b4_leg = 80e3 from (0:inf); \
    parameter real b5_leg = 80e3 from (0:inf); \
    parameter real b6_leg = 80e3 from (0:inf); \
    parameter real b0_sum = 59.4e3 from (0:inf); \
    parameter real b1_sum = 29.7e3 from (0:inf); \
    parameter real b2_sum = 14.86e3 from (0:inf); \
    parameter real b3_sum = 7.44e3 from (0:inf); \
    parameter real b4_sum = 3.72e3 from (0:inf); \
    parameter real b5_sum = 1.86e3 from (0:inf); \
    parameter real b6_sum = 930 from (0:inf); \
    parameter real b0_ret = 59.4e3 from (0:inf); \
    parameter real b1_ret = 29.7e3 from (0:inf); \
    parameter real b2_ret = 14.86e3 from (0:inf); \
    parameter real b3_ret = 7.44e3 from (0:inf); \
    parameter real b4_ret = 3.72e3 from (0:inf); \
    parameter real b5_ret = 1.86e3 from (0:inf); \
    parameter real b6_ret = 930 from (0:inf); \
    parameter real s1_series = 40e3 from (0:inf); \
    parameter real s2_series = 40e3 from (0:inf); \
    parameter real s3_series = 40e3 from (0:inf); \
    parameter real s4_series = 40e3 from (0:inf); \
    parameter real s5_series = 40e3 from (0:inf); \
    parameter real s6_series = 40e3 from (0:inf); \
    parameter real termination_leg = 80e3 from (0:inf); \
    parameter real termination_switch = 59.4e3 from (0:inf); \
    /* feedback resistor, ohms */ \
    parameter real feedback = 10.58e3 from (0:inf); \
    /* op-amp: loaded gain, output resistance in ohms, offset at the middle offset code and */ \
    /* the offset trim's step per code, in volts */ \
    parameter real gain = 19.1e3 from (0:inf); \
    parameter real rout = 1e-3 from (0:inf); \
    parameter real vos = 0; \
    parameter real offset_step = 0.11e-3; \
    /* off switch, siemens */ \
    parameter real goff = 1e-12 from [0:inf);

// Branches, with code, trim1 to trim7 and offset as integers of the including module
`define NETWORK \
    `THERMO_LEG(1, t1_section, t1_trim0, t1_trim1, t1_trim2, t1_trim3, t1_leg, t1_sum, t1_ret, trim1) \
    `THERMO_LEG(2, t2_section, t2_trim0, t2_trim1, t2_trim2, t2_trim3, t2_leg, t2_sum, t2_ret, trim2) \
    `THERMO_LEG(3, t3_section, t3_trim0, t3_trim1, t3_trim2, t3_trim3, t3_leg, t3_sum, t3_ret, trim3) \
    `THERMO_LEG(4, t4_section, t4_trim0, t4_trim1, t4_trim2, t4_trim3, t4_leg, t4_sum, t4_ret, trim4) \
    `THERMO_LEG(5, t5_section, t5_trim0, t5_trim1, t5_trim2, t5_trim3, t5_leg, t5_sum, t5_ret, trim5) \
    `THERMO_LEG(6, t6_section, t6_trim0, t6_trim1, t6_trim2, t6_trim3, t6_leg, t6_sum, t6_ret, trim6) \
    `THERMO_LEG(7, t7_section, t7_trim0, t7_trim1, t7_trim2, t7_trim3, t7_leg, t7_sum, t7_ret, trim7) \
    /* binary ladder */ \
    I(vref, node[6]) <+ V(vref, node[6]) / top_series; \
    I(node[6], node[5]) <+ V(node[6], node[5]) / s6_series; \
    I(node[5], node[4]) <+ V(node[5], node[4]) / s5_series; \
    I(node[4], node[3]) <+ V(node[4], node[3]) / s4_series; \
    I(node[3], node[2]) <+ V(node[3], node[2]) / s3_series; \
    I(node[2], node[1]) <+ V(node[2], node[1]) / s2_series; \
    I(node[1], node[0]) <+ V(node[1], node[0]) / s1_series; \
    `BINARY_LEG(6, b6_leg, b6_sum, b6_ret) \
    `BINARY_LEG(5, b5_leg, b5_sum, b5_ret) \
    `BINARY_LEG(4, b4_leg, b4_sum, b4_ret) \
    `BINARY_LEG(3, b3_leg, b3_sum, b3_ret) \
    `BINARY_LEG(2, b2_leg, b2_sum, b2_ret) \
    `BINARY_LEG(1, b1_leg, b1_sum, b1_ret) \
    `BINARY_LEG(0, b0_leg, b0_sum, b0_ret) \
    I(node[0], termination) <+ V(node[0], termination) / termination_leg; \
    I(termination, vret) <+ V(termination, vret) / termination_switch; \
    /* op-amp: gain, trimmed offset at the non-inverting input, output resistance */ \
    I(out, sum) <+ V(out, sum) / feedback; \
    V(drive) <+ gain * (V(vcm) + vos + offset_step * (offset - 32) - V(sum)); \
    I(drive, out) <+ V(drive, out) / rout;
