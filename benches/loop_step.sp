walltowall_cp loop_step: phase step of the closed loop from lock
* ------------------------------------------------------------------------------
* loop_step.sp : pll_top started in lock, REF advanced by a step
* ------------------------------------------------------------------------------
.include fixture.spice
.include ../spice/cp_top.spice
.include ../spice/pll_top.spice

* ------------------------------------------------------------------------------
* Circuit
* ------------------------------------------------------------------------------
Xreference  iref vdd                                        reference
Xdut        ref  en  iref t0 t1 t2 t3 t4 ts clk vcp vdd 0   pll_top
Xcode       t0 t1 t2 t3 t4 ts                               untrimmed

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* The bench sets vlock to the VCP of 160 MHz from a vco run, and first to the
* first FB edge of a run with REF held low, which this run repeats up to there.
* A kick on one ring node starts the ring from its operating point.
.param vlock=1.5 first=40n step=5n stop=750n
.ic v(vcp)={vlock} v(xdut.xmacro.xfilter.nz)={vlock} v(xdut.xvco.ring1)=0

* ------------------------------------------------------------------------------
* Supply, enable and REF
* ------------------------------------------------------------------------------
* REF edges 0 to 2 meet FB's, and from edge 3 on REF leads by step. Each edge
* takes 0.5 ns, and REF is high for 25 ns of its 50 ns period.
Vdd         vdd    0  {vdd}
Ven         en_s   0  {vdd}
Ren         en_s   en 200
Vref        ref_s  0  pwl(0 0
+ {first+0*50n} 0 {first+0*50n+0.5n} {vdd} {first+0*50n+25n} {vdd} {first+0*50n+25.5n} 0
+ {first+1*50n} 0 {first+1*50n+0.5n} {vdd} {first+1*50n+25n} {vdd} {first+1*50n+25.5n} 0
+ {first+2*50n} 0 {first+2*50n+0.5n} {vdd} {first+2*50n+25n} {vdd} {first+2*50n+25.5n} 0
+ {first-step+3*50n} 0 {first-step+3*50n+0.5n} {vdd} {first-step+3*50n+25n} {vdd} {first-step+3*50n+25.5n} 0
+ {first-step+4*50n} 0 {first-step+4*50n+0.5n} {vdd} {first-step+4*50n+25n} {vdd} {first-step+4*50n+25.5n} 0
+ {first-step+5*50n} 0 {first-step+5*50n+0.5n} {vdd} {first-step+5*50n+25n} {vdd} {first-step+5*50n+25.5n} 0
+ {first-step+6*50n} 0 {first-step+6*50n+0.5n} {vdd} {first-step+6*50n+25n} {vdd} {first-step+6*50n+25.5n} 0
+ {first-step+7*50n} 0 {first-step+7*50n+0.5n} {vdd} {first-step+7*50n+25n} {vdd} {first-step+7*50n+25.5n} 0
+ {first-step+8*50n} 0 {first-step+8*50n+0.5n} {vdd} {first-step+8*50n+25n} {vdd} {first-step+8*50n+25.5n} 0
+ {first-step+9*50n} 0 {first-step+9*50n+0.5n} {vdd} {first-step+9*50n+25n} {vdd} {first-step+9*50n+25.5n} 0
+ {first-step+10*50n} 0 {first-step+10*50n+0.5n} {vdd} {first-step+10*50n+25n} {vdd} {first-step+10*50n+25.5n} 0
+ {first-step+11*50n} 0 {first-step+11*50n+0.5n} {vdd} {first-step+11*50n+25n} {vdd} {first-step+11*50n+25.5n} 0
+ {first-step+12*50n} 0 {first-step+12*50n+0.5n} {vdd} {first-step+12*50n+25n} {vdd} {first-step+12*50n+25.5n} 0
+ {first-step+13*50n} 0 {first-step+13*50n+0.5n} {vdd} {first-step+13*50n+25n} {vdd} {first-step+13*50n+25.5n} 0)
Rref        ref_s  ref 200

.save v(ref) v(xdut.fb) v(vcp)
.tran 20p {stop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
let ref = v(ref)
let fb = v(xdut.fb)
let vcp = v(vcp)
wrdata loop_step.dat ref fb vcp
.endc
.end
