* Dahtex divider frequency range at N = 25

* supplies, the divider's own and the clock driver's
Vsup VDD 0 {vdd}
Vdrv VDRV 0 {vdd}

* clock, unit pulse scaled to the rail, through a two-inverter driver
Vunit unit 0 pulse(0 1 100p 10p 10p 70p 160p)
Eclk clkraw 0 unit 0 {vdd}
Npdrv0 clkbar clkraw VDRV VDRV pmos_lvt l=20n nfin=4
Nndrv0 clkbar clkraw 0 0 nmos_lvt l=20n nfin=4
Npdrv PRE_IN clkbar VDRV VDRV pmos_lvt l=20n nfin=4
Nndrv PRE_IN clkbar 0 0 nmos_lvt l=20n nfin=4
Cw_clkbar clkbar 0 {cwire}

* P = 6 and S = 1
Epsel PSEL 0 VDD 0 1
Es0 S0 0 VDD 0 1
Vs1 S1 0 0
Vs2 S2 0 0

xpre PRE_IN MC PRE_OUT VDD 0 dahtex_prescaler
xcnt PRE_OUT PSEL S0 S1 S2 MC DIV VDD 0 dahtex_counters

* phase detector flip-flop and wiring
Cdiv DIV 0 1f
Cw_in PRE_IN 0 {cwire}
Cw_mc MC 0 {cwire}
Cw_pre PRE_OUT 0 {cwire}
Cw_div DIV 0 {cwire}

* the routed logic's clock buffer and wire on DIV, the wire part following cwire
.param cdiv_pins=0.938f cdiv_wire=1.344f
.param cdiv_logic={cdiv_pins+cdiv_wire*cwire/0.15e-15}
Cdiv_logic DIV 0 {cdiv_logic}

* start state as in the count testbench
.ic v(xpre.q1)=1m v(xpre.q2)={vdd-1m} v(xpre.q3)=1m
.ic v(xcnt.q1b)={vdd-1m} v(xcnt.q2)=1m v(xcnt.q3b)={vdd-1m}

.options method=trap
.control
let half = @vsup[dc] / 2
set halfv = "$&half"
setplot const
let fmax = 0
let fmiss = 0
let fmin = 6
let period = 0
let first = 0
let second = 0

* upward from 8 GHz to the first miscount, then downward from 4 GHz to the first miscount
* The upward sweep starts below the 12 GHz that the divider must count, in 2 GHz steps up to
* 16 GHz and 4 GHz steps above. The step is held to 2 ps, because longer steps stopped the ff
* run at the driver's first edges with a timestep too small.
foreach fghz 8 10 12 14 16 20 24 28 32 36 40 44 48 52 56 60
  let const.period = 1e-9 / $fghz
  let edge = const.period / 8
  if edge > 12e-12
    let edge = 12e-12
  end
  let width = const.period / 2 - edge
  alter @vunit[pulse] = [ 0 1 100p $&edge $&edge $&width $&const.period ]
  let stop = 100p + 3.2 * 25 * const.period
  let step = const.period / 50
  if step > 2e-12
    let step = 2e-12
  end
  tran 0.5p $&stop 0 $&step
  let tdiv1 = 0
  let tdiv2 = 0
  let tdiv3 = 0
  meas tran tdiv1 when v(div)=$halfv rise=1
  meas tran tdiv2 when v(div)=$halfv rise=2
  meas tran tdiv3 when v(div)=$halfv rise=3
  let const.first = (tdiv2 - tdiv1) / const.period
  let const.second = (tdiv3 - tdiv2) / const.period
  destroy all
  echo "f $fghz GHz, counts $&const.first and $&const.second"
  if abs(const.first - 25) < 0.05 & abs(const.second - 25) < 0.05
    let const.fmax = $fghz
  else
    let const.fmiss = $fghz
    break
  end
end

let ok = 1
foreach fghz 4 2 1.5
  let const.period = 1e-9 / $fghz
  let edge = const.period / 8
  if edge > 12e-12
    let edge = 12e-12
  end
  let width = const.period / 2 - edge
  alter @vunit[pulse] = [ 0 1 100p $&edge $&edge $&width $&const.period ]
  let stop = 100p + 3.2 * 25 * const.period
  let step = const.period / 50
  if step > 2e-12
    let step = 2e-12
  end
  tran 0.5p $&stop 0 $&step
  let tdiv1 = 0
  let tdiv2 = 0
  let tdiv3 = 0
  meas tran tdiv1 when v(div)=$halfv rise=1
  meas tran tdiv2 when v(div)=$halfv rise=2
  meas tran tdiv3 when v(div)=$halfv rise=3
  let const.first = (tdiv2 - tdiv1) / const.period
  let const.second = (tdiv3 - tdiv2) / const.period
  destroy all
  echo "f $fghz GHz, counts $&const.first and $&const.second"
  if abs(const.first - 25) < 0.05 & abs(const.second - 25) < 0.05 & const.ok = 1
    let const.fmin = $fghz
  else
    let const.ok = 0
  end
end

* No figure when the first point miscounts, so that the limit reads it as missing.
if const.fmax > 0
  echo "div_fmax_ghz = $&const.fmax"
else
  echo "div_speed: miscounted at 8 GHz, the lowest point of the upward sweep"
end
if const.fmiss > 0
  echo "div_fmiss_ghz = $&const.fmiss"
else
  echo "div_speed: counted up to 60 GHz, the top of the sweep, so div_fmax_ghz is a lower bound"
end
echo "div_fmin_ghz = $&const.fmin"
.endc
.end
