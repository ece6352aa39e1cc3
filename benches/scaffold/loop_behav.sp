* qclk behavioural loop scaffold: NOT part of the IP.
*
* Sets the loop's values (filter R, C1, C2 and the pump current per ratio) before the transistor
* loop exists.  Every part here is ideal or behavioural (B sources), which is allowed only because
* this bench is not the IP and never stands in or between the IP's blocks.  benches/scaffold/
* scaffold.py runs it: it rewrites the values of the .param lines below and reads the wrdata file.
* Run alone from a scratch folder (it writes loop_behav.txt where it runs):
*   ngspice -b <repository>/benches/scaffold/loop_behav.sp
* The defaults below are the chosen values at N = 7 (docs/loop-design.md).
*
* Loop (the IP's signs): reference 100 MHz -> tri-state PFD (two edge-triggered flip-flops with
* D = 1, reset by up AND dn through a reset delay) -> pump of current icp: up pulls charge out of
* vctrl (toward vss), dn pushes charge in -> filter returned to vdd: R in series with C1 from
* vctrl to vdd, C2 from vctrl to vdd -> VCO f = f0 + kvco*(vctrl0 - vctrl) (frequency rises as
* vctrl falls) -> divider by N -> fb.
*
* The VCO is a phase integrator: node phx holds the VCO's excess phase in cycles, the integral of
* f - f0 with f0 = N*fref, so the divided phase is fref*time + phx/N.  fb is a square wave of that
* divided phase (rising where it crosses an integer): the divider by N is the VCO phase divided by
* N, and fb's edges are exact functions of phx (scaffold.py measures them from phx).
* Logic levels are smooth (tanh) so that the timestep control resolves every edge: edge width
* about 3.2 ns * eps at 100 MHz, latch time constant tlat, reset delay set by tdrst.
*
* Phase step: at time tstepat the reference's phase falls by phstep cycles (0.1 cycle = 1 ns at
* 100 MHz: the reference edges arrive 1 ns later from then on).  tstepat is a multiple of 10 ns,
* where both clocks are mid-way through their low half, so no edge is cut.

.param vddv = 1.8
.param fref = 100e6
.param ndiv = 7
.param icp = 7.5e-6
.param kvco = 1.52e9
.param vctrl0 = 0.7
.param rf = 7150
.param cf1 = 51.6e-12
.param cf2 = 3.4e-12
.param phstep = 0.1
.param tstepat = 2e-6
.param tstop = 7e-6
.param tmax = 20e-12
.param eps = 0.005
.param tlat = 5e-12
.param tdrst = 300e-12

vdd vdd 0 {vddv}

* ---- reference and feedback clocks (0..vdd); phase origin -0.25 cycle so both start low ----
Bref ref 0 V = {vddv}*0.5*(1+tanh(sin(2*pi*(fref*time - 0.25 - phstep*u(time - tstepat)))/{eps}))
Bfb  fb  0 V = {vddv}*0.5*(1+tanh(sin(2*pi*(fref*time - 0.25 + v(phx)/{ndiv}))/{eps}))

* ---- PFD: master-slave D flip-flops (D = 1) with asynchronous reset ---------------------------
* smooth latch: target = vdd*sig(A*x - B*sig(Ar*(rs - 0.5))), sig(y) = (1 + tanh(y))/2,
* x = en*(D - 0.5) + (1 - en)*(q - 0.5) (transparent when en = 1, holding when en = 0)
* up: master mu transparent while ref is low, slave up transparent while ref is high
Bmu  mut 0 V = {vddv}*0.5*(1+tanh(10*((1-v(ref)/{vddv})*0.5 + v(ref)/{vddv}*(v(mu)/{vddv}-0.5))
+              - 40*0.5*(1+tanh(20*(v(rst)/{vddv}-0.5)))))
Rmu  mut mu 1k
Cmu  mu 0 {tlat/1k}
Bup  upt 0 V = {vddv}*0.5*(1+tanh(10*(v(ref)/{vddv}*(v(mu)/{vddv}-0.5) + (1-v(ref)/{vddv})*(v(up)/{vddv}-0.5))
+              - 40*0.5*(1+tanh(20*(v(rst)/{vddv}-0.5)))))
Rup  upt up 1k
Cup  up 0 {tlat/1k}
* dn: the same, clocked by fb
Bmd  mdt 0 V = {vddv}*0.5*(1+tanh(10*((1-v(fb)/{vddv})*0.5 + v(fb)/{vddv}*(v(md)/{vddv}-0.5))
+              - 40*0.5*(1+tanh(20*(v(rst)/{vddv}-0.5)))))
Rmd  mdt md 1k
Cmd  md 0 {tlat/1k}
Bdn  dnt 0 V = {vddv}*0.5*(1+tanh(10*(v(fb)/{vddv}*(v(md)/{vddv}-0.5) + (1-v(fb)/{vddv})*(v(dn)/{vddv}-0.5))
+              - 40*0.5*(1+tanh(20*(v(rst)/{vddv}-0.5)))))
Rdn  dnt dn 1k
Cdn  dn 0 {tlat/1k}
* reset: up AND dn, delayed by an RC of time constant tdrst (the reset acts at half swing)
Brst rstt 0 V = {vddv}*0.5*(1+tanh(20*(v(up)/{vddv}*v(dn)/{vddv} - 0.5)))
Rrst rstt rst 1k
Crst rst 0 {tdrst/1k}

* ---- charge pump: up pulls charge out of vctrl, dn pushes it in -----------------------------
Bcp  vctrl 0 I = {icp}*(v(up) - v(dn))/{vddv}

* ---- loop filter, returned to vdd --------------------------------------------------------------
R1   vctrl vx {rf}
C1   vx vdd {cf1}
C2   vctrl vdd {cf2}

* ---- VCO excess phase (cycles): d(phx)/dt = f - f0 = kvco*(vctrl0 - vctrl) --------------------
Bph  0 phx I = {kvco}*({vctrl0} - v(vctrl))
Cph  phx 0 1

.csparam tstop = {tstop}
.csparam tmax = {tmax}

* .ic takes numbers only: keep v(vctrl) and v(vx) equal to vctrl0, and v(vdd) to vddv
.ic v(vdd)=1.8 v(vctrl)=0.7 v(vx)=0.7 v(phx)=0 v(mu)=0 v(up)=0 v(md)=0 v(dn)=0 v(rst)=0
+   v(mut)=0 v(upt)=0 v(mdt)=0 v(dnt)=0 v(rstt)=0
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(phx) v(vctrl) v(up) v(dn) v(ref) v(fb)
tran 1e-11 $&tstop 0 $&tmax uic
wrdata loop_behav.txt v(phx) v(vctrl) v(up) v(dn)
.endc
.end
