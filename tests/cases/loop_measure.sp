* Known answers for the loop bench's measurement (benches/loop.py, measure): plain ngspice, no kit models.
*
* REF: a 400 MHz clock (T = 2.5 ns, 50 ps edges) whose rising edge k crosses 0.9 V at 2 ns + k*T, k = 0 .. 121,
* as in the loop bench's run (its hold window is cycles 56 .. 119, ending before cycle 120).
* FB*: the same clock shifted by an offset that the source OFF* holds, in ps, for each cycle; an offset changes a
* quarter period before the edge it moves, while the clock is low. The tests read the figures below from the raw.
*   fba  200 ps on cycles 0..8, 20 ps from 9 on, 84 ps on cycles 41..56: the start 200 ps; the hold window's first
*        32-cycle mean (cycles 25..56) 52 ps, its last (88..119) 20 ps: hold_err_ps 52, hold_drift_ps -32
*   fbb  -300 ps on 0..8, 0 from 9 on, -100 ps on 41..56, +84 ps on 104..119: means -50 at the window's start and
*        +42 at its end: hold_err_ps -50, hold_drift_ps +92
*   fbc  the other order: 250 ps on 0..8, +84 ps on 41..56, -100 ps on 104..119: hold_err_ps -50, hold_drift_ps -92
*   fbs  100 ps on 0..8, 0 from 9 on: a start less than 150 ps from lock
*   fbg  fba with cycle 90's edge missing (gated low from a quarter period before it to a quarter before the next)
* VDD (1.8 V) delivers 5 mA, and 1 mA from REF edge 56 (142 ns) to REF edge 120 (302 ns): 1.8 mW over the hold
* window; a window one cycle off reads 6% more.

.param tp=2.5n tr=50p tf=2n
.func lim01(z) {min(1, max(0, z))}
.func wrap(x) {x - tp*floor((x + tp/4)/tp)}
.func clk(x) {1.8*min(lim01((wrap(x) + tr/2)/tr), lim01((tp/2 + tr/2 - wrap(x))/tr))}

vref ref 0 PULSE(0 1.8 1.975n 50p 50p 1.2n 2.5n)

voffa offa 0 PWL(0 200 23.8745n 200 23.8755n 20 103.8745n 20 103.8755n 84 143.8745n 84 143.8755n 20)
voffb offb 0 PWL(0 -300 23.8745n -300 23.8755n 0 103.8745n 0 103.8755n -100 143.8745n -100 143.8755n 0
+ 261.3745n 0 261.3755n 84 301.3745n 84 301.3755n 0)
voffc offc 0 PWL(0 250 23.8745n 250 23.8755n 0 103.8745n 0 103.8755n 84 143.8745n 84 143.8755n 0
+ 261.3745n 0 261.3755n -100 301.3745n -100 301.3755n 0)
voffs offs 0 PWL(0 100 23.8745n 100 23.8755n 0)
vgate gate 0 PWL(0 1 226.3745n 1 226.3755n 0 228.8745n 0 228.8755n 1)

bfba fba 0 v = clk(time - tf - 1e-12*v(offa))
bfbb fbb 0 v = clk(time - tf - 1e-12*v(offb))
bfbc fbc 0 v = clk(time - tf - 1e-12*v(offc))
bfbs fbs 0 v = clk(time - tf - 1e-12*v(offs))
bfbg fbg 0 v = v(gate)*clk(time - tf - 1e-12*v(offa))

vdd vdd 0 1.8
iload vdd 0 PWL(0 5m 141.995n 5m 142.005n 1m 301.995n 1m 302.005n 5m)

.save v(ref) v(fba) v(fbb) v(fbc) v(fbs) v(fbg) i(vdd)
.tran 1p 305.75n 0 5p
.control
set num_threads=1
run
rusage all
echo "loop bench: reference cycles = 122"
write loop_measure.raw v(ref) v(fba) v(fbb) v(fbc) v(fbs) v(fbg) i(vdd)
quit
.endc
.end
