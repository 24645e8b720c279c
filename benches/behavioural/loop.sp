Ordith behavioural DLL loop at 400 MHz, tt (a design aid, not a sign-off bench)
*
* DESIGN AID, NOT A SIGN-OFF BENCH. Every block here is behavioural (B-sources with ideal capacitors
* and resistors): nothing in this deck is a transistor, and no row of the specification reads it. It
* closes the loop on the sizes derived in docs/loop-design.md (pump current Icp, filter R, C1, C2, and
* the line's delay gain Kd) to show that the loop settles as those equations say. Run it with plain
* ngspice, one thread:
*     ngspice -b benches/behavioural/loop.sp
* (from the project's root; see benches/behavioural/README.md). It loads no device models.
*
* The loop, as in the IP (docs/blocks.md, "Signal path"):
*   REF = T0 -> six voltage-controlled stages (T1..T6, tap 6 selected) -> fixed 190 ps (ord_ibuf, the
*       tap mux and ord_obuf) -> replica tree (fixed 853.5 ps in two stages: the rising-edge delay that
*       bench blk_tree printed for benches/fixtures/tree.spice at tt) -> FB
*   T0, T1 -> dither mux (D = 1 picks T1) -> R input of the PFD
*   FB -> matched path: the half stage (half the stage delay at every VC) -> F input of the PFD
*   PFD (two edge-triggered flops and a 100 ps reset delay) -> charge pump Icp -> VC node:
*       C2 from VC to VSS, R in series with C1 from VC to VSS.
* The matched path's copies of ord_ibuf and ord_dmux2 have the same fixed delays as the R side's, so
* both are left out here: they cancel at the detector. D is the carry of a first-order 5-bit
* delta-sigma modulator with code K, clocked once a reference cycle and switched while T0 and T1 are
* both low; F - R = (FB - REF) + td/2 - D*td, so with K = 16 the loop aligns FB with REF.
*
* The voltage-controlled stage is a phase-accumulating ramp: a node x runs from 0 to 1 (or back) at the
* rate 1/(2*td(VC)) while its input is high (low), and the output switches as x crosses 0.5, so a
* stage's delay is td(VC) = td0 - kds*(VC - vc0) when VC is steady, and a change of VC while an edge is in
* the stage moves that edge as it would in a current-starved stage (dt = -(kds/td) * integral of dVC dt).
* Line: N = 6 stages, td0 = 250 ps at vc0 = 0.9 V, kds = 500 ps/V a stage, so Kd = N*kds = 3.0 ns/V
* (the nominal of docs/loop-design.md). Lock needs 6*td = 2500 - 190 - 853.5 ps, td = 242.75 ps, at
* VC = 0.9145 V. Fixed delays are the same ramp stage with kds = 0.
*
* The run is by count: 300 reference cycles after the detectors are enabled (at 3.6 ns, once the first
* FB edge has come round, so that the first comparison is a phase comparison). Cycle c (c = 1..300) is
* the comparison at the REF rising edge at 0.125 ns + (c+1)*2.5 ns. A second detector of the same kind
* compares the pins REF and FB; its UP minus DN, integrated, gives FB minus REF for every cycle (one
* cycle's error is the integral between two mid-cycle sampling instants, 1.1 ns + k*2.5 ns, when no
* pulse is on). Accuracy: with reltol = 1e-5 the first cycle's error came out at 193.6 ps against the
* 193.5 ps that the stage delays add up to; at the default 1e-3 an earlier version of this deck, with
* more fixed stages, was 7 ps off over the path.
*
* Three passes, printed one after another:
*   pass 1: the chosen filter, starting from VC = 0.85 V (stage 275 ps: FB about 193 ps late);
*   pass 2: the chosen filter, starting from VC = 0.975 V (stage 212.5 ps: FB about 181 ps early);
*   pass 3: the first-guess filter (R = 2 kohm, C1 = 1 pF, C2 = 100 fF) from VC = 0.85 V, to show the
*           ripple that a large R*C1 puts on the tree's edge.
* Printed for each pass (name = value, times in ps):
*   err_c1_ps             FB minus REF of cycle 1 (the starting phase error)
*   mean32_cN_ps          the 32-cycle running mean of FB minus REF over cycles N-31..N
*   lock_cycle            the first cycle from which the running mean stays within +-2 ps to the end
*                         (-1: not within +-2 ps at the end of the run)
*   a_meas                the loop gain per cycle from the settling: 1 - (m(68)/m(36))^(1/32), with the
*                         final mean taken off both; fref_over_bw_est = 2*pi/a_meas
*   dj_pp_ps              peak-to-peak of the single-cycle FB minus REF over the last 64 cycles (the
*                         dither's deterministic jitter at this code, and the R path's share of it)
*   vc_final_v            VC at the end of the run

.param vdd = 1.8
.param per = 2.5n
* line: six stages, nominal delay gain
.param td0 = 250p kds = 500p vc0 = 0.9
* fixed delays of the path
.param tfix = 190p ttree2 = 426.75p
* pump and filter (docs/loop-design.md); alterparam changes them for pass 3
.param icp = 20u rf = 1k c1f = 0.1p c2f = 1.1p
* fine code and start
.param kcode = 16 vcs = 0.85
.param ten = 3.6n tsw0 = 2.1n trst = 100p

* smooth logic helpers: threshold at vdd/2 for signals, at 0.5 for the 0..1 state nodes
.func hi(v) {0.5*(1+tanh((v-vdd/2)/(0.02*vdd)))}
.func hq(v) {0.5*(1+tanh((v-0.5)/0.02))}

* ---- voltage-controlled (or fixed, kd = 0) ramp stage ----
.subckt vstage in out vc td0=250p kd=0 vc0=0.9
bx 0 x i = 1e-12*(hi(v(in))*min(1,max(0,(1-v(x))/0.02)) - (1-hi(v(in)))*min(1,max(0,v(x)/0.02)))
+ /(2*max(td0-kd*(v(vc)-vc0),10p))
cx x 0 1p
bo out 0 v = vdd*0.5*(1+tanh((v(x)-0.5)/0.01))
.ends vstage

* ---- phase-frequency detector: two edge-triggered flops (master-slave, D = 1) and a delayed reset ----
* state nodes run 0..1 with a 2 ps time constant (0.5 mS on 1 fF); EN low holds both flops in reset.
.subckt pfd r f up dn en trst=100p
bmu 0 mu i = 0.5m*((1-hi(v(r)))*(1-v(rs))*(1-v(mu)) - v(rs)*v(mu))
cmu mu 0 1f
bqu 0 qu i = 0.5m*(hi(v(r))*(1-v(rs))*(v(mu)-v(qu)) - v(rs)*v(qu))
cqu qu 0 1f
bmd 0 md i = 0.5m*((1-hi(v(f)))*(1-v(rs))*(1-v(md)) - v(rs)*v(md))
cmd md 0 1f
bqd 0 qd i = 0.5m*(hi(v(f))*(1-v(rs))*(v(md)-v(qd)) - v(rs)*v(qd))
cqd qd 0 1f
* 1 Gohm leaks keep the first Newton step of the operating point non-singular (1 us decay, far slower
* than a cycle)
rlmu mu 0 1g
rlqu qu 0 1g
rlmd md 0 1g
rlqd qd 0 1g
bup up 0 v = vdd*hq(v(qu))
bdn dn 0 v = vdd*hq(v(qd))
* reset: while UP and DN are both high a node y ramps up and reaches 0.9 after trst; once they have
* fallen it ramps down slowly (1 V/ns), so the reset pulse outlasts the clearing by some 25 ps
band a0 0 v = hq(v(qu))*hq(v(qd))
by 0 y i = 1m*(v(a0)*(0.9/trst)*1p*min(1,max(0,(1-v(y))/0.02)) - (1-v(a0))*1m*min(1,max(0,v(y)/0.02)))
cy y 0 1f
brs rs 0 v = max(0.5*(1+tanh((v(y)-0.9)/0.01)), 1-v(en))
.ends pfd

* ---- stimulus: the reference, 400 MHz, 50 ps edges ----
vref ref 0 pulse(0 {vdd} 100p 50p 50p {per/2-50p} {per})
* detector enable (0..1)
ben en 0 v = time > ten ? 1 : 0

* ---- forward path ----
xs1 ref t1 vc vstage td0={td0} kd={kds} vc0={vc0}
xs2 t1 t2 vc vstage td0={td0} kd={kds} vc0={vc0}
xs3 t2 t3 vc vstage td0={td0} kd={kds} vc0={vc0}
xs4 t3 t4 vc vstage td0={td0} kd={kds} vc0={vc0}
xs5 t4 t5 vc vstage td0={td0} kd={kds} vc0={vc0}
xs6 t5 t6 vc vstage td0={td0} kd={kds} vc0={vc0}
xob t6 tree vc vstage td0={tfix}
xt1 tree tr1 vc vstage td0={ttree2}
xt2 tr1 fb vc vstage td0={ttree2}

* ---- dither: first-order delta-sigma carry, new value at tsw0 + n*per (T0 and T1 both low) ----
bd d 0 v = time < tsw0 ? 0
+ : floor((floor((time-tsw0)/per)+1)*kcode/32) - floor(floor((time-tsw0)/per)*kcode/32)
bmx r 0 v = v(ref)*(1-v(d)) + v(t1)*v(d)

* ---- matched feedback path: the half stage ----
xfh fb f vc vstage td0={td0/2} kd={kds/2} vc0={vc0}

* ---- detector, pump, filter ----
xpfd r f up dn en pfd trst={trst}
bcp 0 vc i = icp*(v(up)-v(dn))/vdd
c2 vc 0 {c2f}
r1 vc n1 {rf}
c1 n1 0 {c1f}
* start: VC held at vcs until the detectors are enabled (the pump is off meanwhile)
bpre 0 vc i = (1-v(en))*({vcs}-v(vc))*10m

* ---- measuring detector on the pins: REF against FB ----
xpm ref fb mup mdn en pfd trst={trst}

.options reltol=1e-5
.control
set num_threads=1
set ncyc = 300
let pass = 1
while pass <= 3
  if pass = 2
    alterparam vcs = 0.975
  end
  if pass = 3
    alterparam vcs = 0.85
    alterparam rf = 2k
    alterparam c1f = 1p
    alterparam c2f = 0.1p
  end
  reset
  * 50 ps print step for the 50 ps grid below; 5 ps largest internal step
  tran 50p 754n 0 5p
  * FB minus REF, cumulative, in ps (UP and DN swing 1.8 V)
  let pe = integ(v(mup)-v(mdn))*1e12/1.8
  linearize pe vc
  * sampling instants 1.1 ns + k*2.5 ns are grid points 22 + 50*k
  let nc = $ncyc
  let e = vector(nc+1)
  let c = 1
  while c <= nc
    let e[c] = pe[22+50*(c+1)] - pe[22+50*c]
    let c = c + 1
  end
  let m = vector(nc+1)
  let c = 32
  while c <= nc
    let m[c] = (pe[22+50*(c+1)] - pe[22+50*(c-31)])/32
    let c = c + 1
  end
  * lock: first cycle from which |m| <= 2 ps to the end
  let lock = 0
  let c = nc
  while c >= 32
    if abs(m[c]) > 2
      let lock = c + 1
      let c = 0
    end
    let c = c - 1
  end
  if lock = 0
    let lock = 32
  end
  if lock > nc
    let lock = -1
  end
  let mfin = m[nc]
  let a = 1 - ((m[68]-mfin)/(m[36]-mfin))^(1/32)
  let ratio = 2*pi/a
  let emax = e[nc-63]
  let emin = e[nc-63]
  let c = nc - 62
  while c <= nc
    if e[c] > emax
      let emax = e[c]
    end
    if e[c] < emin
      let emin = e[c]
    end
    let c = c + 1
  end
  let djpp = emax - emin
  let e1 = e[1]
  let m32 = m[32]
  let m64 = m[64]
  let m96 = m[96]
  let m128 = m[128]
  let m192 = m[192]
  let m256 = m[256]
  let m300 = m[300]
  let vcend = vc[length(vc)-1]
  echo "pass $&pass"
  echo "err_c1_ps = $&e1"
  echo "mean32_c32_ps = $&m32"
  echo "mean32_c64_ps = $&m64"
  echo "mean32_c96_ps = $&m96"
  echo "mean32_c128_ps = $&m128"
  echo "mean32_c192_ps = $&m192"
  echo "mean32_c256_ps = $&m256"
  echo "mean32_c300_ps = $&m300"
  echo "lock_cycle = $&lock"
  echo "a_meas = $&a"
  echo "fref_over_bw_est = $&ratio"
  echo "dj_pp_ps = $&djpp"
  echo "vc_final_v = $&vcend"
  let pass = pass + 1
end
.endc
.end
