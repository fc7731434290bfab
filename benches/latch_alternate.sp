autsac latch: decisions with the input sign alternating every half clock, both edges strobed
.include ../cells/autsac_latch.spice
.include ../cells/autsac_bias.spice

* The one latch is strobed at both clock edges and reset between. A decision that leaves charge on the
* preamplifier outputs (the latch pair's kick at its reset) would pull the next strobe, half a clock
* later, towards the opposite or the same answer. Here the input changes sign every half clock, so every
* strobe must follow the input and nothing of the last decision.

* supplies
vdd vdd 0 {vdd}
vdl vddl 0 {vdd}

* stage-3 outputs seen as 100 kohm and 40 fF, as in latch.sp, dv apart about a common mode cm
* (0.75 V and vdd - 0.4 V). The sign source sq is +1 up to 1.5 ns after the first strobe edge (30 ns)
* and flips 1.5 ns after every edge, once the decision of that edge is made, so the input has 8.5 ns
* (about two time constants) to settle before the next strobe: at each strobe the input is about 0.76 dv
* of the sign that the strobe must return. ord = 1 starts positive, ord = -1 negative.
.param hicm = 0
.param cm = {hicm * (vdd - 0.4) + (1 - hicm) * 0.75}
.param dv = 1e-3
.param ord = 1
* held = 1 keeps the sign of the first strobe throughout: a memory that pushes each decision towards the
* opposite of the last one would pass the alternating input and fail this one
.param held = 0
vsq sq 0 pulse(1 {2 * held - 1} 31.5n 50p 50p 9.95n 20n)
vcm cmn 0 {cm}
esp sp cmn sq 0 {ord * dv / 2}
esn sn cmn sq 0 {-ord * dv / 2}
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 40f
cin inn 0 40f

* clock: rising at 10 ns + k 20 ns, falling at 20 ns + k 20 ns
vck ck 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rck ck clk 1k
* enable rises at the falling edge of 20 ns, as the logic moves it, so the first strobe is the rising
* edge of 30 ns; the latch is held in reset (dout cleared) before it, which gives it a defined start
ven enx 0 pwl(0 0 20n 0 20.1n {vdd})
ren enx en 1k

* bias from the channel's mirror
ibias vddl nbias 2u
xbias nbias pbias vddl 0 autsac_bias

* device under test
xdut inp inn clk en nbias dout vddl 0 autsac_latch
cdout dout 0 5f

.control
* strobes at the edges of 30 ns to 140 ns (twelve a run), DOUT read 8 ns after each edge; inputs in uV
let nstrobe = 12
foreach pattern alt held
  strcmp is_alt $pattern alt
  if $is_alt = 0
    alterparam held = 0
  else
    alterparam held = 1
  end
  let wrong_1mv = 0
  let smallest = 99
  let all_right_so_far = 1
  foreach amp 1000 500 200 100 50
    let wrong_amp = 0
    foreach cmname lo hi
      foreach ordname pos neg
        strcmp low_cm $cmname lo
        if $low_cm = 0
          alterparam hicm = 0
        else
          alterparam hicm = 1
        end
        strcmp is_pos $ordname pos
        if $is_pos = 0
          alterparam ord = 1
        else
          alterparam ord = -1
        end
        let dvv = $amp * 1e-6
        alterparam dv = $&dvv
        reset
        save v(vdd) v(dout)
        tran 10p 150n
        let vh = v(vdd)[0] / 2
        let first = 1
        if $is_pos = 0
          let first = 1
        else
          let first = -1
        end
        let wrong_run = 0
        let j = 0
        while j < nstrobe
          let tread = 30e-9 + j * 10e-9 + 8e-9
          meas tran dread find v(dout) at=$&tread
          * strobe j must return 1 where the input is positive: sign first, alternating unless held
          let sgn = first
          if $is_alt = 0
            if j % 2 = 1
              let sgn = -first
            end
          end
          let got = 0
          if dread > vh
            let got = 1
          end
          let want = 0
          if sgn > 0
            let want = 1
          end
          if got <> want
            let wrong_run = wrong_run + 1
          end
          let j = j + 1
        end
        echo "{$pattern}_wrong_{$cmname}_{$ordname}_{$amp}uv = $&wrong_run"
        let wrong_amp = wrong_amp + wrong_run
        destroy all
      end
    end
    if $amp = 1000
      let wrong_1mv = wrong_amp
    end
    if wrong_amp > 0
      let all_right_so_far = 0
    end
    if all_right_so_far > 0
      let smallest = $amp / 1000
    end
  end
  if $is_alt = 0
    * wrong decisions at 1 mV over both orders and both common modes (48 strobes)
    echo "alternate_wrong = $&wrong_1mv"
    * smallest input of the list at which it and every larger one decided every strobe right (99: none)
    echo "smallest_right_mv = $&smallest"
  else
    echo "held_wrong = $&wrong_1mv"
    echo "held_smallest_right_mv = $&smallest"
  end
end
.endc
.end
