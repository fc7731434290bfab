* Threshold readings of the model's comparison: the reading with no test step at the default code,
* then the test step on TZ1 at each code of $codes. A reading whose word in $fine_only is 1 is one
* fine pass of 4 mV about the first reading, the others a coarse and a fine pass.
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(en) v(dout) v(vramp) v(xdut.tstep)
let vpix_v = 0.7
let number = 0
let top = 0
let level = 0
let first_level = 0
let fine_stop = strobe0_s + 21.5 * 20e-9
let coarse_counts = 20
let coarse_stop = strobe0_s + (coarse_counts + 1) * 20e-9
let strobe = 0
let read_at = 0
let ones = 0
let first_index = -1

foreach select $selects
  let number = number + 1
  let code = $codes[$&number]
  let code2 = floor(code / 4)
  let code1 = floor(code / 2) - 2 * code2
  let code0 = code - 2 * floor(code / 2)
  alterparam dcode2 = $&code2
  alterparam dcode1 = $&code1
  alterparam dcode0 = $&code0
  alterparam tsel1 = 0
  alterparam tsel0 = $select
  alterparam vpix_v = $&vpix_v

  if $fine_only[$&number] = 1
    let top = first_level + 2e-3
  else
    * coarse pass, 1 mV a clock over 20 mV about the pixel, paced, first of four ones in a row
    let top = vpix_v + coarse_counts * 0.5e-3
    alterparam top = $&top
    alterparam step = 1m
    alterparam fall = $&coarse_counts
    alterparam pace_shift = 0
    reset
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
    let top = level + 3e-3
  end

  * fine pass, 0.1 mV a strobe over 4 mV
  alterparam top = $&top
  alterparam step = 0.2m
  alterparam fall = 20
  alterparam pace_shift = 0
  reset
  tran 0.5n $&fine_stop
  let vdd_v = v(vdd)[0]
  let half = vdd_v / 2
  meas tran step_before find v(xdut.tstep) at=600n
  let step_at = strobe0_s - 50e-9
  meas tran step_after find v(xdut.tstep) at=$&step_at
  if number = 1
    meas tran fine when v(dout)=$&half rise=1 from=$&strobe0_s
    let first_level = top - floor((fine - strobe0_s) / 10e-9) * 0.1e-3
  end
  let clk = v(clk)
  let en = v(en)
  let dout = v(dout)
  let ramp = v(vramp)
  wrdata reading{$&number}.txt clk en dout ramp
  echo "reading number $&number select $select code $&code vpix $&vpix_v vdd $&vdd_v step_before $&step_before step_after $&step_after"
end
.endc
