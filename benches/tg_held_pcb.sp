rc_tginv0_1 holding a 0 under held and complementary PCB and driving a 1
* ======================================================================
* tg_held_pcb.sp   transmission gate under held PCB
* ======================================================================

* ----------------------------------------------------------------------
* clocks
* ----------------------------------------------------------------------
* PC is a trapezoid with ramps of 20% of the period, rising at 10% of it.
* The held PCB falls 5% after PC is high and is back 5% before PC falls.
* Its edges are 5% of the period, because two 20% edges do not fit in
* the 30% plateau.
VDD                 vdd                 0   {vdd}

VPC10               pc10                0   PULSE(0 {vdd} 10n 20n 20n 30n 100n)
VPCB_HELD10         pcb_held10          0   PULSE({vdd} 0 35n 5n 5n 10n 100n)
VPCB_COMPLEMENT10   pcb_complement10    0   PULSE({vdd} 0 10n 20n 20n 30n 100n)

VPC100              pc100               0   PULSE(0 {vdd} 1n 2n 2n 3n 10n)
VPCB_HELD100        pcb_held100         0   PULSE({vdd} 0 3.5n 0.5n 0.5n 1n 10n)
VPCB_COMPLEMENT100  pcb_complement100   0   PULSE({vdd} 0 1n 2n 2n 3n 10n)

* ----------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------
* To hold a 0, A is a base-0 1, so it is PC itself, and A_N is a base-1
* 0, so it is PCB. To drive a 1, A is a base-0 0 at 0 V and A_N a base-1
* 1 at VDD, so Y follows PC. Each output carries 2 fF, about the gates of
* one following cell.
XHELD10             pc10    pcb_held10          pc10    y_held10          vdd 0 rc_tginv0_1
XHELD100            pc100   pcb_held100         pc100   y_held100         vdd 0 rc_tginv0_1
XCOMPLEMENT10       pc10    pcb_complement10    pc10    y_complement10    vdd 0 rc_tginv0_1
XCOMPLEMENT100      pc100   pcb_complement100   pc100   y_complement100   vdd 0 rc_tginv0_1
XDRIVEN10           0       vdd                 pc10    y_driven10        vdd 0 rc_tginv0_1
XDRIVEN100          0       vdd                 pc100   y_driven100       vdd 0 rc_tginv0_1

CHELD10             y_held10          0   2f
CHELD100            y_held100         0   2f
CCOMPLEMENT10       y_complement10    0   2f
CCOMPLEMENT100      y_complement100   0   2f
CDRIVEN10           y_driven10        0   2f
CDRIVEN100          y_driven100       0   2f

.tran 10p 600n 0 10p

.control
run
linearize
let supply = v(vdd)[0]
let step   = 10p
let stop   = 600n

* ----------------------------------------------------------------------
* cycles
* ----------------------------------------------------------------------
* The held 0 is judged from the moment A_N reaches 0 until A_N or PC
* leaves its level, and the driven 1 on the flat top of PC. A cycle is
* wrong when the held 0 rises above VDD/2 or the driven 1 falls below it
* anywhere in its window. The last cycle's window gives the settle and
* end levels.
compose period  values 100n 10n  100n 10n
compose settled values 0.30 0.30 0.20 0.20
compose closing values 0.40 0.40 0.50 0.50
let wrong  = vector(4)
let worst  = vector(4)
let lowest = vector(4)
let settle = vector(4)
let finish = vector(4)

let j = 0
foreach scheme held complement
  foreach clock 10 100
    let zero   = v(y_$scheme$clock)
    let one    = v(y_driven$clock)
    let t      = period[j]
    let cycles = floor((stop - 0.6*t)/t) + 1
    let count  = 0
    let peak   = vecmin(zero)
    let sag    = vecmax(one)
    let k = 0
    while k < cycles
      let first     = floor(((0.1 + settled[j])*t + k*t)/step + 0.5)
      let last      = floor(((0.1 + closing[j])*t + k*t)/step + 0.5)
      let top_first = floor((0.3*t + k*t)/step + 0.5)
      let top_last  = floor((0.6*t + k*t)/step + 0.5)
      let high = vecmax(zero[first,last])
      let low  = vecmin(one[top_first,top_last])
      if high > supply/2 | low < supply/2
        let count = count + 1
      end
      if high > peak
        let peak = high
      end
      if low < sag
        let sag = low
      end
      let k = k + 1
    end
    let wrong[j]  = count
    let worst[j]  = peak/supply
    let lowest[j] = sag/supply
    let settle[j] = zero[first]/supply
    let finish[j] = zero[last]/supply
    let j = j + 1
  end
end

* ----------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------
let high_share_10mhz                  = lowest[0]
let high_share_100mhz                 = lowest[1]

let wrong_10mhz                       = wrong[0]
let wrong_100mhz                      = wrong[1]
let low_share_10mhz                   = worst[0]
let low_share_100mhz                  = worst[1]
let low_share                         = vecmax(worst[0,1])
let risen_share_10mhz                 = v(y_held10)[floor(535n/step + 0.5)]/supply
let risen_share_100mhz                = v(y_held100)[floor(593.5n/step + 0.5)]/supply
let settle_share_10mhz                = settle[0]
let settle_share_100mhz               = settle[1]
let end_share_10mhz                   = finish[0]
let end_share_100mhz                  = finish[1]

let wrong_10mhz_complementary         = wrong[2]
let wrong_100mhz_complementary        = wrong[3]
let low_share_10mhz_complementary     = worst[2]
let low_share_100mhz_complementary    = worst[3]
let low_share_complementary           = vecmax(worst[2,3])
let settle_share_10mhz_complementary  = settle[2]
let settle_share_100mhz_complementary = settle[3]
let end_share_10mhz_complementary     = finish[2]
let end_share_100mhz_complementary    = finish[3]

print high_share_10mhz high_share_100mhz
print wrong_10mhz wrong_100mhz low_share_10mhz low_share_100mhz low_share
print risen_share_10mhz risen_share_100mhz
print settle_share_10mhz settle_share_100mhz end_share_10mhz end_share_100mhz
print wrong_10mhz_complementary wrong_100mhz_complementary
print low_share_10mhz_complementary low_share_100mhz_complementary low_share_complementary
print settle_share_10mhz_complementary settle_share_100mhz_complementary
print end_share_10mhz_complementary end_share_100mhz_complementary
.endc
