# Register reset held from time zero in d_cosim

## What failed

We ran rtl/dac_registers.sv in ngspice's d_cosim through Icarus (ivlng) with rst_n held at 0 from t = 0 and the clock still. Every output stayed at 0 through the 20 ns run, so the trims showed 0000 in place of the nominal 0111. In the same deck with rst_n starting at 1 and falling at 5 ns, or with rst_n low from the start and one clock edge at 5 ns, the outputs took code 0 and trim 0111 right after that edge.

The d_cosim deck was a scratch deck beside commit 89fbaf1 and was not kept.

## Cause

The registers reset on the falling edge of rst_n, as synthesisable asynchronous resets do. An input that sits at 0 from the start gives Icarus no edge, so the reset branch never runs until a rising clock edge arrives while rst_n is low. The deck also shows Verilog's unknown register values as 0, so the missed reset looks like a valid code.

## Fix

The RTL stays as it is. Synthesis needs the edge form, the kit's flip-flops reset on the level, and the logic bench checks the reset from unknown inputs. A deck that runs the RTL through d_cosim starts rst_n at dvdd and pulls it low a few nanoseconds later, or gives one clock pulse while rst_n is low, before it reads any output.
