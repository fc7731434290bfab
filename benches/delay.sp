Autsac decision delay at 1 mV per 20 ns and the worst clock phase
.include ../cells/autsac_channel.spice
.include reading_tb.spice

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(dout) v(vramp)
* Every vector that outlives a transient is made here, in the constant plot, because a vector made
* after a transient belongs to that transient's plot and is gone after the next one.
let vpix_v = 0.7
let top = 0
let half = 0
let level = 0
let threshold = 0
let low_phase = 0
let high_phase = 20e-9
let have_late = 0
let trial = 0
let phase = 0
let early_index = 0
alterparam vpix_v = $&vpix_v

* Time step
* The threshold pass and the trials are mostly count phase, where a 0.2 ns step costs no more than the
* pacing of reading_tb.spice, so the pacing is moved past the end of every run.
alterparam pace_shift = 1

* Coarse pass, 1 mV a clock over 20 counts about the pixel
* It runs at 1 ns, because the window that follows has 1 mV of margin below and 2 mV above.
let top = vpix_v + 10e-3
alterparam top = $&top
alterparam step = 1m
alterparam fall = 20
reset
tran 1n 1570n
let half = v(vdd)[0] / 2
meas tran coarse when v(dout)=$&half rise=1 from=1150n
let level = top - floor((coarse - 1150e-9) / 20e-9) * 1e-3

* Threshold without lag
* The ramp falls 4 mV at 0.1 mV a clock and comes back, and the threshold is the mean of the levels at
* the first strobe that returned 1 and the first that returned 0 again.
let top = level + 3e-3
alterparam top = $&top
alterparam step = 0.1m
alterparam fall = 40
alterparam rise = 40
reset
tran 0.2n 2790n
meas tran went_high when v(dout)=$&half rise=1 from=1150n
meas tran went_low when v(dout)=$&half fall=1 from=went_high
let high_index = floor((went_high - 1150e-9) / 20e-9)
let low_index = floor((went_low - 1150e-9) / 20e-9)
let threshold = top - (high_index + (80 - low_index)) * 0.05e-3
let lag_free_mv = (threshold - vpix_v) * 1e3
echo "threshold_offset_mv = $&lag_free_mv"

* Worst phase by bisection
* The ramp crosses the threshold 16 clocks plus phase after strobe 0, as a code window starts 16 counts
* before the ideal code: the chain is still saturated at strobe 0, so it comes out of saturation as in a
* conversion. As the phase grows, the decision slips to the next strobe, and just past that slip the
* wait is longest. Six halvings leave 0.31 ns.
* A phase of a whole clock decides one strobe later by construction, so it serves when no halving slipped.
alterparam step = 1m
alterparam fall = 24
alterparam rise = 0
while trial < 8
  let top = threshold + 16e-3 + phase * 1e-3 / 20e-9
  alterparam top = $&top
  reset
  tran 0.2n 1670n
  meas tran crossing when v(vramp)=$&threshold fall=1 from=1150n
  meas tran decided when v(dout)=$&half rise=1 from=crossing
  let strobe_index = floor((decided - 1150e-9) / 20e-9)
  let wait = decided - crossing
  echo "trial number $&trial phase $&phase index $&strobe_index wait $&wait"
  if trial = 0
    let early_index = strobe_index
  else
    if strobe_index = early_index
      let low_phase = phase
    else
      let high_phase = phase
      let have_late = 1
    end
  end
  let trial = trial + 1
  let phase = (low_phase + high_phase) / 2
  if trial = 7
    if have_late = 1
      let trial = 99
    end
    let phase = 20e-9
  end
end
.endc
.end
