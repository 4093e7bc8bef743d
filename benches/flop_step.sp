* One kit flop of each kind under several time steps
.include ../circuits/dac10.spice
.include build/logic/dac_registers.spice

* supplies, and inputs at dvdd through 1 kOhm with 5 ns edges
* d is high for the clock pulse at 400 ns and low for the one at 600 ns.
vsupply vdd 0 {vdd}
vdigital digital 0 {dvdd}
rdigital digital dvdd 1
vreset reset_pin 0 pwl(0 0 100n 0 105n {dvdd})
rreset reset_pin rst_n 1k
vdata data_pin 0 pwl(0 0 300n 0 305n {dvdd} 560n {dvdd} 565n 0)
rdata data_pin d 1k
vclock clock_pin 0 pwl(0 0 400n 0 405n {dvdd} 410n {dvdd} 415n 0 600n 0 605n {dvdd} 610n {dvdd} 615n 0)
rclock clock_pin clk 1k

* each flop into the shifter of its reset value, force off, and a decoder input
xreset_flop clk d rst_n 0 0 dvdd dvdd q_reset sky130_fd_sc_hd__dfrtp_1
xset_flop clk d rst_n 0 0 dvdd dvdd q_set sky130_fd_sc_hd__dfstp_1
xreset_shifter vdd dvdd 0 0 vdd q_reset reset_high level_shifter_force0
xset_shifter vdd dvdd 0 0 vdd q_set set_high level_shifter_force1
xreset_buffer reset_high reset_buffer vdd 0 thermo_decoder_input
xset_buffer set_high set_buffer vdd 0 thermo_decoder_input

.control
* gear at maximum steps of 1, 0.5, 0.2 and 0.1 ns
* Each run prints how many of the four loads (two flops, a 1 then a 0) went wrong.
option method=gear
foreach picoseconds 1000 500 200 100
  let step = $picoseconds * 1e-12
  tran 1n 800n 0 $&step
  let half = v(dvdd)[0] / 2
  meas tran reset_one find v(q_reset) at=550n
  meas tran set_one find v(q_set) at=550n
  meas tran reset_zero find v(q_reset) at=790n
  meas tran set_zero find v(q_set) at=790n
  let misses = (reset_one lt half) + (set_one lt half) + (reset_zero gt half) + (set_zero gt half)
  echo "misses_gear_{$picoseconds}ps = $&misses"
end

* trapezoidal at 1 ns
option method=trap
tran 1n 800n 0 1n
let half = v(dvdd)[0] / 2
meas tran reset_one find v(q_reset) at=550n
meas tran set_one find v(q_set) at=550n
meas tran reset_zero find v(q_reset) at=790n
meas tran set_zero find v(q_set) at=790n
let misses = (reset_one lt half) + (set_one lt half) + (reset_zero gt half) + (set_zero gt half)
echo "misses_trap_1000ps = $&misses"

* gear at 1 ns again, with the charge floor of the step control far below a latch node's charge
option method=gear chgtol=1e-17
tran 1n 800n 0 1n
let half = v(dvdd)[0] / 2
meas tran reset_one find v(q_reset) at=550n
meas tran set_one find v(q_set) at=550n
meas tran reset_zero find v(q_reset) at=790n
meas tran set_zero find v(q_set) at=790n
let misses = (reset_one lt half) + (set_one lt half) + (reset_zero gt half) + (set_zero gt half)
echo "misses_gear_1000ps_chgtol = $&misses"
.endc
.end
