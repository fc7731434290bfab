* Coarse-then-fine threshold readings, one for each word of $conditions
* The deck sets vary (none, supply, temperature or select), conditions, coarse_counts and follow before
* this block runs. With follow = 1, every reading after the first is one fine pass of 4 mV about the
* first, because the rows judge only the change, and a change of more than 2 mV fails them anyway.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(en) v(dout) v(vramp) v(xdut.tstep)
* Every vector that outlives a transient is made here, in the constant plot, because a vector made
* after a transient belongs to that transient's plot and is gone after the next one.
let vpix_v = 0.7
let number = 0
let top = 0
let half = 0
let level = 0
let first_level = 0
let fine_stop = strobe0_s + 21.5 * 20e-9
let coarse_counts = $coarse_counts
let coarse_stop = strobe0_s + (coarse_counts + 1) * 20e-9
let follow = $follow
let strobe = 0
let read_at = 0
let ones = 0
let first_index = -1

strcmp supply_mode $vary supply
strcmp temperature_mode $vary temperature
strcmp select_mode $vary select

foreach condition $conditions
  let number = number + 1
  if $supply_mode = 0
    alterparam vdd = $condition
  end
  if $select_mode = 0
    let select1 = floor($condition / 2)
    let select0 = $condition - 2 * select1
    alterparam tsel1 = $&select1
    alterparam tsel0 = $&select0
  end
  alterparam vpix_v = $&vpix_v

  if follow = 1 and number > 1
    * One fine pass, 0.1 mV a strobe over 4 mV about the first reading
    let top = first_level + 2e-3
  else
    * Coarse pass, 1 mV a clock over coarse_counts about the pixel
    * A threshold outside this window gives no crossing here, or a fine pass that is pinned or never
    * crosses, and either is an error. The pass runs at 1 ns with the pacing after each strobe. Its
    * crossing is the first of four strobes in a row that returned 1, because a coarse step has been
    * seen to give a lone wrong decision near the threshold, and the fine window has a margin of 1 mV
    * below and 2 mV above.
    let top = vpix_v + coarse_counts * 0.5e-3
    alterparam top = $&top
    alterparam step = 1m
    alterparam fall = $&coarse_counts
    alterparam pace_shift = 0
    reset
    if $temperature_mode = 0
      option temp = $condition
    end
    tran 1n $&coarse_stop
    let half = v(vdd)[0] / 2
    let strobe = 0
    let ones = 0
    let first_index = -1
    while strobe < 2 * coarse_counts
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

    * Fine pass, 0.1 mV a strobe over 4 mV about the coarse crossing
    let top = level + 3e-3
  end

  alterparam top = $&top
  alterparam step = 0.2m
  alterparam fall = 20
  alterparam pace_shift = 0
  reset
  if $temperature_mode = 0
    option temp = $condition
  end
  tran 0.5n $&fine_stop
  let vdd_v = v(vdd)[0]
  let half = vdd_v / 2
  meas tran step_before find v(xdut.tstep) at=600n
  let step_at = strobe0_s - 50e-9
  meas tran step_after find v(xdut.tstep) at=$&step_at
  let clk = v(clk)
  let en = v(en)
  let dout = v(dout)
  let ramp = v(vramp)
  if follow = 1 and number = 1
    meas tran fine when v(dout)=$&half rise=1 from=$&strobe0_s
    let first_level = top - floor((fine - strobe0_s) / 10e-9) * 0.1e-3
  end
  wrdata reading{$&number}.txt clk en dout ramp
  echo "reading number $&number condition $condition vpix $&vpix_v vdd $&vdd_v step_before $&step_before step_after $&step_after"
end
.endc
