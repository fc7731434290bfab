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
let low_a = 0
let high_a = 0
let low_b = 0
let high_b = 0
let have_b = 0
let trial = 0
let phase = 0
let early_index = 0
let strobe = 0
let read_at = 0
let ones = 0
let first_index = -1
let coarse_stop = strobe0_s + 420e-9
let threshold_stop = strobe0_s + 840e-9
let trial_stop = strobe0_s + 520e-9
alterparam vpix_v = $&vpix_v

* Coarse pass, 1 mV a clock over 20 counts about the pixel, paced after every strobe
* The crossing is the first of four strobes in a row that returned 1, because a coarse step has been
* seen to give a lone wrong decision near the threshold. The window that follows has 1 mV of margin
* below and 2 mV above.
let top = vpix_v + 10e-3
alterparam top = $&top
alterparam step = 1m
alterparam fall = 20
alterparam pace_shift = 0
reset
tran 1n $&coarse_stop
let half = v(vdd)[0] / 2
while strobe < 40
  let read_at = strobe0_s + strobe * 10e-9 + 8e-9
  meas tran bit find v(dout) at=$&read_at
  if bit > half
    let ones = ones + 1
  else
    let ones = 0
  end
  if ones = 4 and first_index < 0
    let first_index = strobe - 3
  end
  let strobe = strobe + 1
end
let level = top - first_index * 0.5e-3

* Time step of the runs that follow
* The threshold pass and the trials are mostly count phase, where a 0.2 ns step costs no more than the
* pacing of reading_tb.spice, so the pacing is moved past the end of every run.
alterparam pace_shift = 1

* Threshold without lag
* The ramp falls 4 mV at 0.1 mV a strobe and comes back, and the threshold is the mean of the levels
* at the first strobe that returned 1 and the first that returned 0 again.
let top = level + 3e-3
alterparam top = $&top
alterparam step = 0.2m
alterparam fall = 20
alterparam rise = 20
reset
tran 0.2n $&threshold_stop
meas tran went_high when v(dout)=$&half rise=1 from=$&strobe0_s
meas tran went_low when v(dout)=$&half fall=1 from=went_high
let high_index = floor((went_high - strobe0_s) / 10e-9)
let low_index = floor((went_low - strobe0_s) / 10e-9)
let threshold = top - (high_index + (80 - low_index)) * 0.05e-3
let lag_free_mv = (threshold - vpix_v) * 1e3
echo "threshold_offset_mv = $&lag_free_mv"

* Worst phase by bisection of both slips in a clock
* The ramp crosses the threshold 16 clocks plus phase after strobe 0, as a code window starts 16 counts
* before the ideal code: the chain is still saturated at strobe 0, so it comes out of saturation as in a
* conversion. As the phase grows over one clock, the decision slips twice, once onto a rising strobe and
* once onto a falling one, and just past each slip the wait is longest. The two slips need not lie half a
* clock apart (at ff_cold they were about 9 ns apart), so each is bisected over the whole clock: phase 0
* decides at some strobe, a phase of a whole clock two strobes later by construction. Every trial narrows
* both brackets, and six halvings of each leave at most 0.31 ns.
alterparam step = 1m
alterparam fall = 24
alterparam rise = 0
let low_a = 0
let high_a = 20e-9
let low_b = 0
let high_b = 20e-9
let have_b = 0
while trial < 14
  if trial = 0
    let phase = 0
  end
  if trial > 0 and trial < 7
    let phase = (low_a + high_a) / 2
  end
  if trial > 6
    let phase = (low_b + high_b) / 2
  end
  if trial = 13
    let phase = 20e-9
  end
  let top = threshold + 16e-3 + phase * 1e-3 / 20e-9
  alterparam top = $&top
  reset
  tran 0.2n $&trial_stop
  meas tran crossing when v(vramp)=$&threshold fall=1 from=$&strobe0_s
  meas tran decided when v(dout)=$&half rise=1 from=crossing
  let strobe_index = floor((decided - strobe0_s) / 10e-9)
  let wait = decided - crossing
  echo "trial number $&trial phase $&phase index $&strobe_index wait $&wait"
  if trial = 0
    let early_index = strobe_index
  end
  if strobe_index = early_index
    if phase > low_a
      let low_a = phase
    end
    if phase > low_b
      let low_b = phase
    end
  end
  if strobe_index = early_index + 1
    if phase < high_a
      let high_a = phase
    end
    if phase > low_b
      let low_b = phase
    end
  end
  if strobe_index = early_index + 2
    if phase < high_a
      let high_a = phase
    end
    if phase < high_b
      let high_b = phase
    end
    let have_b = 1
  end
  let trial = trial + 1
  if trial = 13 and have_b = 1
    let trial = 99
  end
end
.endc
.end
