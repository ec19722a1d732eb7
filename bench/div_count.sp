* Dahtex divider count at 6.25 GHz

* supplies, the divider's own and the clock driver's
Vsup VDD 0 {vdd}
Vdrv VDRV 0 {vdd}

* 6.25 GHz clock, 12 ps edges, through a two-inverter driver
Vclk clkraw 0 pulse(0 {vdd} 100p 12p 12p 68p 160p)
Npdrv0 clkbar clkraw VDRV VDRV pmos_lvt l=20n nfin=4
Nndrv0 clkbar clkraw 0 0 nmos_lvt l=20n nfin=4
Npdrv PRE_IN clkbar VDRV VDRV pmos_lvt l=20n nfin=4
Nndrv PRE_IN clkbar 0 0 nmos_lvt l=20n nfin=4
Cw_clkbar clkbar 0 {cwire}

* divider setting, altered below
Vpsel pselunit 0 0
Vs0 s0unit 0 0
Vs1 s1unit 0 0
Vs2 s2unit 0 0
Epsel PSEL 0 pselunit 0 {vdd}
Es0 S0 0 s0unit 0 {vdd}
Es1 S1 0 s1unit 0 {vdd}
Es2 S2 0 s2unit 0 {vdd}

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

* start state, the first DIV edge follows the first PRE_IN edge
* Nodes are held 1 mV inside the rails, because a node held exactly at VDD made
* the initial operating point report a singular matrix.
.ic v(xpre.q1)=1m v(xpre.q2)={vdd-1m} v(xpre.q3)=1m
.ic v(xcnt.q1b)={vdd-1m} v(xcnt.q2)=1m v(xcnt.q3b)={vdd-1m}

.options method=trap
.control
let half = @vsup[dc] / 2
set halfv = "$&half"
let tenth = @vsup[dc] / 10
set low10 = "$&tenth"
let ninetieth = 9 * @vsup[dc] / 10
set high90 = "$&ninetieth"
setplot const
let period = 160p

* N = 4P + S, with PSEL S2 S1 S0 of 0 000, 1 001 and 1 100
foreach n 20 25 28
  alter vpsel dc = 0
  alter vs0 dc = 0
  alter vs2 dc = 0
  if $n = 25
    alter vpsel dc = 1
    alter vs0 dc = 1
  end
  if $n = 28
    alter vpsel dc = 1
    alter vs2 dc = 1
  end
  let stop = 100p + 3.2 * $n * period
  tran 0.5p $&stop 0 3p

  * counted N and high time from the second DIV period
  let tdiv1 = 0
  let tdiv2 = 0
  let tdiv3 = 0
  let tfall = 0
  let tin1 = 0
  let tin2 = 0
  meas tran tdiv1 when v(div)=$halfv rise=1
  meas tran tdiv2 when v(div)=$halfv rise=2
  meas tran tdiv3 when v(div)=$halfv rise=3
  meas tran tfall when v(div)=$halfv fall=2
  meas tran tin1 when v(pre_in)=$halfv rise=1
  let edge = 1 + 2 * $n
  meas tran tin2 when v(pre_in)=$halfv rise=$&edge
  let ncount = (tdiv3 - tdiv2) / const.period
  let nfirst = (tdiv2 - tdiv1) / const.period
  let high = (tfall - tdiv2) * 1e12
  let delay_first = (tdiv1 - tin1) * 1e12
  let delay = (tdiv3 - tin2) * 1e12
  echo "div_n$n = $&ncount"
  echo "div_first_n$n = $&nfirst"
  echo "div_high_ps_n$n = $&high"
  echo "div_delay_ps_n$n = $&delay"
  echo "div_first_delay_ps_n$n = $&delay_first"

  * DIV's 10 to 90% edges in its second period
  if $n = 25
    let trise10 = 0
    let trise90 = 0
    let tfall90 = 0
    let tfall10 = 0
    meas tran trise10 when v(div)=$low10 rise=2
    meas tran trise90 when v(div)=$high90 rise=2
    meas tran tfall90 when v(div)=$high90 fall=2
    meas tran tfall10 when v(div)=$low10 fall=2
    let rise = (trise90 - trise10) * 1e12
    let fall = (tfall10 - tfall90) * 1e12
    echo "div_rise_ps = $&rise"
    echo "div_fall_ps = $&fall"
  end

  * MC settles this long after the PRE_IN edge before it, and the prescaler
  * samples it four input cycles after that edge
  if $n = 25
    meas tran tmcrise when v(mc)=$halfv rise=2
    meas tran tmcfall when v(mc)=$halfv fall=2
    let mcrise = tmcrise - tin1
    let mcfall = tmcfall - tin1
    let mcrise = (mcrise - const.period * floor(mcrise / const.period)) * 1e12
    let mcfall = (mcfall - const.period * floor(mcfall / const.period)) * 1e12
    echo "div_mc_rise_delay_ps = $&mcrise"
    echo "div_mc_fall_delay_ps = $&mcfall"
  end

  * supply power over the last two DIV periods, and the clock driver's, which
  * charges the prescaler's clock input
  meas tran isup avg i(vsup) from=tdiv1 to=tdiv3
  meas tran idrv avg i(vdrv) from=tdiv1 to=tdiv3
  if $n = 25
    let power = -isup * @vsup[dc] * 1e3
    let drive = -idrv * @vsup[dc] * 1e3
    echo "div_power_mw = $&power"
    echo "div_clock_driver_power_mw = $&drive"
  end
  destroy all
end
.endc
.end
