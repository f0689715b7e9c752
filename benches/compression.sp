* compression: gain against RF level, for the input 1 dB point
* ------------------------------------------------------------------
* Single-ended drive as in the conversion bench. The first run is the
* -40 dBm reference, then six levels, each a source of twice the pin
* amplitude behind 50 ohm into the 50 ohm shunt. A coarse pass steps
* 10 dB from -16 dBm (down to -26, up to +14) until two levels bracket
* 1 dB of compression, and the rest refine the bracket. P1dB is
* referred to the amplitude measured at rf_p.

* this bench's step and settling
.param tstep={compression_tstep}
.param settle_constants={compression_settle_constants}

.param rf_source=6.3246m

Vdd vdd 0 {vdd}
Ib vdd ibias dc {ibias} ac 1
Vsp sp 0 sin(0 {rf_source} {frf})
Rsp sp rf_p 50
Rtp rf_p 0 50
X1 rf_p 0 lo_p lo_n if_p if_n ibias vdd 0 mixer
Cp if_p 0 1p
Cn if_n 0 1p
Vlp lo_p 0 sin({vcm} {vlo} {flo})
Vln lo_n 0 sin({vcm} {-vlo} {flo})

* replicas of the gate bias resistor and the coupling capacitor
Irb 0 rb_probe dc 0 ac 1
XRb rb_probe 0 0 sky130_fd_pr__res_high_po W={bias_width} L={bias_length}
Vcc cc_probe 0 dc 0 ac 1
XCc cc_probe 0 sky130_fd_pr__cap_mim_m3_1 W={couple_side} L={couple_side}

.csparam step={tstep}
.csparam period={1/fif}
.csparam span={1/fif}
.csparam constants={settle_constants}
.csparam cgg={gate_capacitance}
.csparam harmonic={frf/fif}

.control
* The search state is made before any analysis, so that it lives in the const
* plot, which the plot of every later run can see. Outside if and while, < and
* > redirect output, so comparisons are written lt, gt, le and ge.

* the reference and six levels, in dBm at the pin, and the bracket so far
let runs     = 7
let index    = 0
let level    = -40
let start    = -16
let coarse   = 10
let bottom   = -26
let top      = 14
let target   = 1
let margin   = 0.1
let small    = 0
let down     = 0
let low      = -1000
let low_db   = 0
let high     = 1000
let high_db  = 0
let found    = 0
let estimate = 0
let width    = 0

* bias time constant (Rb + 2 Zref)(Cc + Cgg) at this corner and sample
ac lin 1 10k 10k
let tau = (mag(v(rb_probe)) + 2*mag(v(ibias)))*(mag(i(vcc))/(2*pi*10k) + cgg)
let settle = ceil(constants*tau/period)*period
let stop = settle + 2*span
let tau_ns = tau*1e9
print tau_ns
echo "$&tau $&settle" > settle.txt

* the post checks that every record ends at the stop time written here
set step_time = "$&step"
set stop_time = "$&stop"
echo "$step_time $stop_time" > stop.txt

* fourier reads the last IF period, where RF is harmonic frf/fif
let fundamental = 1/period
let harmonics = harmonic + 1
set if_frequency = "$&fundamental"
set nfreqs = $&harmonics
set fourgridsize = 1024

while index lt runs
  let source = 2*sqrt(0.1*10^(level/10))
  alterparam rf_source = $&source
  reset
  tran $step_time $stop_time 0 $step_time
  wrdata compression_{$&index}.txt v(if_p) v(if_n) v(rf_p)

  * the Nth fourier call names its vectors fourierN1 and fourierN2
  fourier $if_frequency v(if_p)-v(if_n) v(rf_p)
  let index = index + 1
  set spectrum = "fourier{$&index}"
  let gain = {$spectrum}1[1][1]/{$spectrum}2[1][harmonic]
  if index eq 1
    let small = gain
    let level = start
  else
    let down = 20*log10(small/gain)
    echo "level $&level dBm, $&down dB of compression"
    if down lt target and level gt low
      let low = level
      let low_db = down
    end
    if down ge target and level lt high
      let high = level
      let high_db = down
    end
    let found = low gt -1000 and high lt 1000

    * coarse pass
    if found eq 0 and low gt -1000
      if level ge top
        break
      end
      let level = level + coarse
    end
    if found eq 0 and high lt 1000
      if level le bottom
        break
      end
      let level = level - coarse
    end

    * refining pass, the gain ratio taken as linear in milliwatts, which is exact for a cubic
    if found eq 1
      let low_ratio = 10^(-low_db/20)
      let high_ratio = 10^(-high_db/20)
      let low_mw = 10^(low/10)
      let high_mw = 10^(high/10)
      let ratio = 10^(-target/20)
      let estimate = 10*log10(low_mw + (low_ratio - ratio)*(high_mw - low_mw)/(low_ratio - high_ratio))

      * keep each level inside the bracket, so that both ends close in
      let width = high - low
      if estimate lt low + margin*width
        let estimate = low + margin*width
      end
      if estimate gt high - margin*width
        let estimate = high - margin*width
      end
      let level = estimate
    end
  end
end
.endc
