* Coarse-then-fine threshold readings, one for each word of $conditions
* The deck sets vary (none, supply, temperature or select) and conditions before this block runs.
* A temperature of 'corner' leaves the corner's own.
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

strcmp supply_mode $vary supply
strcmp temperature_mode $vary temperature
strcmp select_mode $vary select

foreach condition $conditions
  let number = number + 1
  strcmp corner_temperature $condition corner
  if $supply_mode = 0
    alterparam vdd = $condition
  end
  if $select_mode = 0
    let select1 = floor($condition / 2)
    let select0 = $condition - 2 * select1
    alterparam tsel1 = $&select1
    alterparam tsel0 = $&select0
  end

  * Coarse pass, 1 mV a clock over 64 counts about the pixel
  let top = vpix_v + 32e-3
  alterparam vpix_v = $&vpix_v
  alterparam top = $&top
  alterparam step = 1m
  alterparam fall = 64
  reset
  if $temperature_mode = 0
    if $corner_temperature <> 0
      option temp = $condition
    end
  end
  tran 0.2n 2450n
  let half = v(vdd)[0] / 2
  meas tran coarse when v(dout)=$&half rise=1 from=1150n
  let index = floor((coarse - 1150e-9) / 20e-9)
  let level = top - index * 1e-3

  * Fine pass, 0.1 mV a clock over 4 mV about the coarse crossing
  let top = level + 3e-3
  alterparam top = $&top
  alterparam step = 0.1m
  alterparam fall = 40
  reset
  if $temperature_mode = 0
    if $corner_temperature <> 0
      option temp = $condition
    end
  end
  tran 0.2n 1980n
  let vdd_v = v(vdd)[0]
  meas tran step_before find v(xdut.tstep) at=600n
  meas tran step_after find v(xdut.tstep) at=1100n
  let clk = v(clk)
  let en = v(en)
  let dout = v(dout)
  let ramp = v(vramp)
  wrdata reading{$&number}.txt clk en dout ramp
  echo "reading number $&number condition $condition vpix $&vpix_v vdd $&vdd_v step_before $&step_before step_after $&step_after"
end
.endc
