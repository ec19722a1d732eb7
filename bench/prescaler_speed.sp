* Dahtex prescaler speed sweep

* supply
Vsup VDD 0 {vdd}

* clock, unit pulse scaled to the rail, through a two-inverter driver
Vunit unit 0 pulse(0 1 0 10p 10p 30p 80p)
Eclk clkraw 0 unit 0 {vdd}
Npdrv0 clkbar clkraw VDD VDD pmos_lvt l=20n nfin=4
Nndrv0 clkbar clkraw 0 0 nmos_lvt l=20n nfin=4
Npdrv PRE_IN clkbar VDD VDD pmos_lvt l=20n nfin=4
Nndrv PRE_IN clkbar 0 0 nmos_lvt l=20n nfin=4
Cw_clkbar clkbar 0 {cwire}
Cw_in PRE_IN 0 {cwire}

* modulus control
Vsel sel 0 0
Emc MC 0 sel 0 {vdd}

x1 PRE_IN MC PRE_OUT VDD 0 dahtex_prescaler

* counters' clock input
Cload PRE_OUT 0 2f

.options method=trap
.control
let half = @vsup[dc] / 2
set halfv = "$&half"
setplot const
let fmax = 0
let fmiss = 0

* each modulus at each frequency, upward from 8 GHz to the first miscount
* The sweep starts below the 12 GHz that the prescaler must count, in 2 GHz steps up to 16 GHz
* and 4 GHz steps above. The ratio is taken over three output periods after two to settle.
foreach fghz 8 10 12 14 16 20 24 28 32 36 40 44 48 52 56 60
  let period = 1e-9 / $fghz
  let edge = period / 8
  let width = period / 2 - edge
  alter @vunit[pulse] = [ 0 1 0 $&edge $&edge $&width $&period ]
  let stop = 44 * period
  let step = period / 50
  let ratio4 = 0
  let ratio5 = 0
  foreach modulus 0 1
    alter vsel dc = $modulus
    tran $&step $&stop 0 $&step
    let tstart = 0
    let tend = 0
    meas tran tstart when v(pre_out)=$halfv rise=3
    meas tran tend when v(pre_out)=$halfv rise=6
    if $modulus = 0
      let const.ratio4 = (tend - tstart) / (3 * const.period)
    else
      let const.ratio5 = (tend - tstart) / (3 * const.period)
    end
    destroy all
  end
  echo "f $fghz GHz, divides by $&const.ratio4 and $&const.ratio5"
  if abs(const.ratio4 - 4) < 0.05 & abs(const.ratio5 - 5) < 0.05
    let const.fmax = $fghz
  else
    let const.fmiss = $fghz
    break
  end
end

* No figure when the first point miscounts, so that the limit reads it as missing.
if const.fmax > 0
  echo "prescaler_fmax_ghz = $&const.fmax"
else
  echo "prescaler_speed: miscounted at 8 GHz, the lowest point of the sweep"
end
if const.fmiss > 0
  echo "prescaler_fmiss_ghz = $&const.fmiss"
else
  echo "prescaler_speed: counted up to 60 GHz, the top of the sweep, so prescaler_fmax_ghz is a lower bound"
end
.endc
.end
