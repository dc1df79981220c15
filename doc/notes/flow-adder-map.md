# Flow: the kit's adder map missed the ring period

The first run of `bash flow/run.sh` ended at -0.611 ns of setup slack at the
slow corner (ss, -40 C, 1.60 V, 5 % derate). The worst path was ring A's own
increment, from `count[0]` to `count[7]`. The stock sky130hd settings map every
adder through the platform's adder file, so yosys built each 8-bit increment
as a ripple of six half adders, at 0.35 to 0.47 ns each at this corner. With
0.83 ns of clock to Q, 0.36 ns for the last XOR and 0.37 ns of setup, the path
needs about 4.1 ns against the 3.3 ns of a ring at overrange. Ten endpoints
failed across the two rings, and the flow's timing repair could only resize
cells along the chain (`Unable to repair all setup violations` after CTS and
after global routing).

## Fix

`flow/config.mk` empties `ADDER_MAP_FILE`, as the flow's own gcd example does,
so abc maps the increments with the rest of the logic. The next run, on the
same RTL, closed at +0.278 ns setup and +0.210 ns hold, with no routing
violations. The worst path is still the increment into `count[7]`, so the ring
period leaves about 0.2 to 0.3 ns at the slow corner. The figure moved by up to
60 ps between runs whose RTL differed only in the CLK-domain logic, because the
placement changes with it.
