rc_tginv0_1 with A rising and A_N falling around the PC rise
* ======================================================================
* tg_late_input.sp   late input on the base-0 transmission gate
* ======================================================================

* ----------------------------------------------------------------------
* clocks
* ----------------------------------------------------------------------
* Two PC clocks with ramps of 20% of the period. PC2 rises over 5-7 ns
* and falls at 10 ns, PC20 rises over 40-60 ns and falls at 90 ns.
.param setup2  = 4n
.param setup20 = 40n

VDD     vdd     0   {vdd}
VPC2    pc2_source     0   PULSE(0 {vdd} 5n 2n 2n 3n 10n)
VPC20   pc20_source    0   PULSE(0 {vdd} 40n 20n 20n 30n 100n)

* ----------------------------------------------------------------------
* inputs
* ----------------------------------------------------------------------
* A rises and A_N falls once, with edges of 10% of the ramp, their 50%
* point placed setup before the 50% point of the PC rise.
VA2     a2_source      0   PULSE(0 {vdd} {6n - setup2 - 0.1n} 0.2n 0.2n 1 2)
VAN2    an2_source     0   PULSE({vdd} 0 {6n - setup2 - 0.1n} 0.2n 0.2n 1 2)
VA20    a20_source     0   PULSE(0 {vdd} {50n - setup20 - 1n} 2n 2n 1 2)
VAN20   an20_source    0   PULSE({vdd} 0 {50n - setup20 - 1n} 2n 2n 1 2)

* Each source drives its net through 1 ohm, because an ideal source in a
* loop of extracted coupling capacitors stalls the time step.
RPC2    pc2_source  pc2     1
RPC20   pc20_source pc20    1
RA2     a2_source   a2      1
RAN2    an2_source  an2     1
RA20    a20_source  a20     1
RAN20   an20_source an20    1

* ----------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------
X2      a2      an2     pc2     y2      vdd 0 rc_tginv0_1
X20     a20     an20    pc20    y20     vdd 0 rc_tginv0_1
C2      y2      0       2f
C20     y20     0       2f

.tran 10p 91n 0 10p

.control
* Every run opens a new plot, so the search keeps its state in variables.
set ceiling = 0.1

* ----------------------------------------------------------------------
* input after the rise
* ----------------------------------------------------------------------
* The inputs switch in the middle of the high plateau, and Y is read in
* the last 50 ps (2 ns ramp) or 0.5 ns (20 ns ramp) before PC falls.
alterparam setup2  = -2.5n
alterparam setup20 = -25n
reset
run
let supply = v(vdd)[0]
let held_share_100mhz = vecmax(v(y2)  * (time >= 9.95n) * (time <= 10n))/supply
let held_share_10mhz  = vecmax(v(y20) * (time >= 89.5n) * (time <= 90n))/supply
let held_share        = held_share_100mhz
if held_share_10mhz < held_share
  let held_share = held_share_10mhz
end
let fail2  = vecmax(v(y2)  * (time >= 7n)  * (time <= 10n))/supply
let fail20 = vecmax(v(y20) * (time >= 60n) * (time <= 90n))/supply
print held_share_100mhz held_share_10mhz held_share
set supply = $&supply
set fail2  = $&fail2
set fail20 = $&fail20

* ----------------------------------------------------------------------
* early bound
* ----------------------------------------------------------------------
alterparam setup2  = 4n
alterparam setup20 = 40n
reset
run
let pass2  = vecmax(v(y2)  * (time >= 7n)  * (time <= 10n))/$supply
let pass20 = vecmax(v(y20) * (time >= 60n) * (time <= 90n))/$supply
set pass2  = $&pass2
set pass20 = $&pass20

* ----------------------------------------------------------------------
* setup search
* ----------------------------------------------------------------------
* Both ramps are bisected together over a fixed 14 steps, from the late
* bound (fails) to the early bound (passes), so the result is the least
* setup that passes to within 0.5 ps and 5 ps.
set late2   = -2.5e-9
set early2  = 4e-9
set late20  = -25e-9
set early20 = 40e-9
repeat 14
  let middle2  = ($late2 + $early2)/2
  let middle20 = ($late20 + $early20)/2
  set middle2  = $&middle2
  set middle20 = $&middle20
  alterparam setup2  = $middle2
  alterparam setup20 = $middle20
  reset
  run
  let peak2  = vecmax(v(y2)  * (time >= 7n)  * (time <= 10n))/$supply
  let peak20 = vecmax(v(y20) * (time >= 60n) * (time <= 90n))/$supply
  if peak2 < $ceiling
    set early2 = $middle2
  else
    set late2 = $middle2
  end
  if peak20 < $ceiling
    set early20 = $middle20
  else
    set late20 = $middle20
  end
end

* ----------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------
* A ramp whose bounds do not bracket the 10% ceiling prints no setup.
let setup_ns_2ns  = $early2*1e9
let setup_ns_20ns = $early20*1e9
if $pass2 < $ceiling
  if $fail2 >= $ceiling
    print setup_ns_2ns
  else
    echo "the 2 ns ramp passes with the late input, no setup found"
  end
else
  echo "the 2 ns ramp fails with the early input, no setup found"
end
if $pass20 < $ceiling
  if $fail20 >= $ceiling
    print setup_ns_20ns
  else
    echo "the 20 ns ramp passes with the late input, no setup found"
  end
else
  echo "the 20 ns ramp fails with the early input, no setup found"
end
.endc
