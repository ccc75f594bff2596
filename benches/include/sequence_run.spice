* Sequence run and switch-line checks
.csparam stop_time={stop_time}
.csparam cycle_1={cycle_1}
.save v(voutp) v(voutn) v(vdda) v(xfix.sarg) v(xfix.sargb) v(xfix.xpga.s1) v(xfix.xpga.s1b) v(xfix.xpga.s1e) v(xfix.xpga.s1eb) v(xfix.xpga.s2) v(xfix.xpga.s2b) v(xfix.xpga.s2g1) v(xfix.xpga.s2g1b) v(xfix.xpga.s2g4) v(xfix.xpga.s2g4b) v(xfix.xpga.preset) v(xfix.xpga.presetb)
.save v(xfix.xpga.s2fb) v(xfix.xpga.s2fbb) v(xfix.xpga.s2sb) v(xfix.xpga.s2sbb) v(xfix.xpga.saz) v(xfix.xpga.sazb) v(xfix.xpga.snh) v(xfix.xpga.snhb) v(xfix.xpga.scm) v(xfix.xpga.scmb) v(xfix.xpga.sro) v(xfix.xpga.srob)

* Solver
* KLU, with the 2 ns step ceiling below, takes a third less time than Sparse with 0.5 ns (design
* notes, section CI time).
.options klu

.control
set num_threads=1
tran 0.1n $&stop_time 0 2n uic
let output = v(voutp)-v(voutn)
wrdata output.txt output

* Switch-line excursions beyond the rails
* Every switch line swings rail to rail, so its largest step past VDDA or below VSSA is the
* overshoot that the switches and drivers see, and the widest span between two lines is the
* largest gate voltage of any switch or driver. Analog gates are not included. Steps are read
* from the first cycle on, because on the supply ramp a line leads a rail that is still near zero.
let supply = v(vdda)
let lines_high = vecmax(supply)
let lines_low = 0
let excursion = 0
foreach line s1 s1b s1e s1eb s2 s2b s2g1 s2g1b s2g4 s2g4b preset presetb s2fb s2fbb s2sb s2sbb saz sazb snh snhb scm scmb sro srob
  let line_above = v(xfix.xpga.$line)-supply
  let line_below = -v(xfix.xpga.$line)
  let above_$line = -1e3
  let below_$line = -1e3
  meas tran above_$line max line_above from=$&cycle_1 to=$&stop_time
  meas tran below_$line max line_below from=$&cycle_1 to=$&stop_time
  let above = above_$line
  let below = below_$line
  if above < -1e2 | below < -1e2
    echo "error = no excursion read on line $line"
    quit 1
  end
  let top = vecmax(v(xfix.xpga.$line))
  let bottom = vecmin(v(xfix.xpga.$line))
  echo "line $line: $&above V above VDDA, $&below V below VSSA"
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
  if top > lines_high
    let lines_high = top
  end
  if bottom < lines_low
    let lines_low = bottom
  end
end
let gate_max = lines_high-lines_low
echo "switch_excursion_v = $&excursion"
echo "gate_voltage_max_v = $&gate_max"

* SAR hold ahead of the flip switches
* The SAR must stop tracking before the flip switches open, or it holds an output that the broken loop moves.
let sar_gate = v(xfix.sarg)-v(xfix.sargb)
let flip_gate = v(xfix.xpga.s2)-v(xfix.xpga.s2b)
meas tran sar_open when sar_gate=0 fall=last
meas tran flip_open when flip_gate=0 fall=last
let margin_ns = (flip_open-sar_open)*1e9
echo "sar_hold_margin_ns = $&margin_ns"
.endc
