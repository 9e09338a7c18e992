R-C load charged by the PC trapezoid, 100 MHz, maximum step 1/2000 of the period
* ======================================================================
* rc_ramp.spice   adiabatic loss of an R-C load
* ======================================================================

* tau = R C = 0.2 ns against a 2 ns ramp, and the flat top and the low
* time are each 15 tau long, so the load settles on both levels.
.param vdd=1.2
.options method=gear trtol=1 reltol=1e-3 abstol=1e-12 vntol=1e-6

* clocks, with PCB and VDD unloaded
VPC        pc         0 PULSE(0 {vdd} 1n 2n 2n 3n 10n)
VPCB       pcb        0 PULSE({vdd} 0 1n 2n 2n 3n 10n)
VDD        vdd        0 {vdd}

* load behind the same ammeters as a study cell
Vpc_rc     pc         pc_rc      0
Vpcb_rc    pcb        pcb_rc     0
Vvdd_rc    vdd        vdd_rc     0
R1         pc_rc      y          10k
C1         y          0          20f

.tran 5p 50n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
run
wrdata run.data v(pc) v(pcb) v(y) i(vpc_rc) i(vpcb_rc) i(vvdd_rc)
quit
.endc
.end
