* lunro_logic through d_cosim, ring A faster and then slower than ring B

* Control inputs
vrst rst_a 0 pwl(0 0 300n 0 300.5n 1.8)
ven en_a 0 1.8
vclk clk_a 0 pulse(0 1.8 250n 0.5n 0.5n 249.5n 500n)

* Ring clocks
* Each ring is a sine whose frequency steps 100 ns before the CLK rise at
* 3.25 us, 120 to 80 MHz on A and the reverse on B. The phase offsets keep
* ring edges away from the CLK edges.
.param tstep=3.15u
bcka cka_a 0 v = 0.9 + 0.9 * sin(2 * pi * (0.31 + 120e6 * min(time, tstep) + 80e6 * max(time - tstep, 0)))
bckb ckb_a 0 v = 0.9 + 0.9 * sin(2 * pi * (0.57 + 80e6 * min(time, tstep) + 120e6 * max(time - tstep, 0)))

* Bridges and logic
abridge [rst_a en_a clk_a cka_a ckb_a] [rst en clk cka ckb] in_bridge
.model in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

alogic [rst en clk cka ckb] [valid c4 c3 c2 c1 c0] lunro_logic_model
.model lunro_logic_model d_cosim simulation="build/logic/lunro_logic_cosim.so" delay=50p

aout [valid c4 c3 c2 c1 c0] [valid_a c4_a c3_a c2_a c1_a c0_a] out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=50p t_fall=50p

.control
set num_threads=1
save valid_a c4_a c3_a c2_a c1_a c0_a
tran 0.05n 6u 0 0.05n
let code = (v(c0_a) + 2 * v(c1_a) + 4 * v(c2_a) + 8 * v(c3_a) - 16 * v(c4_a)) / 1.8
let valid_level = v(valid_a) / 1.8

* Codes 20 ns after each fall
meas tran code_1500 find code at=1520n
meas tran code_2000 find code at=2020n
meas tran code_2500 find code at=2520n
meas tran code_3000 find code at=3020n
meas tran code_4000 find code at=4020n
meas tran code_4500 find code at=4520n
meas tran code_5000 find code at=5020n
meas tran code_5500 find code at=5520n
meas tran valid_1500 find valid_level at=1520n
meas tran valid_2000 find valid_level at=2020n
meas tran valid_5500 find valid_level at=5520n

* The code of the sample that spans the step leaves at 3.5 us and is dropped.
* A measure that fails leaves its vector unset, so ok stays 0.
let ok = 0
let positive = abs(code_2000 - 10) + abs(code_2500 - 10) + abs(code_3000 - 10)
let negative = abs(code_4000 + 10) + abs(code_4500 + 10) + abs(code_5000 + 10) + abs(code_5500 + 10)
let flags = abs(valid_1500) + abs(valid_2000 - 1) + abs(valid_5500 - 1)
let ok = positive + negative + flags lt 0.01
echo smoke_ok = $&ok
if ok
  quit 0
end
quit 1
.endc
.end
