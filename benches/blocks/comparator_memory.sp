comparator threshold after a full-scale trial, bisected at the shortest settling delay

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbp vbn vdd vss bias

* CKC as the timer gives it: rises on a clock edge, falls as READY rises
* clk_unit and dif are rewritten before every run; the shapes here are placeholders
vclk clk_unit vss pwl(0 0 1 0)
bclk clk_src vss v = v(clk_unit) * {vdd}
vinit init vss pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xckc clk_src vdd rst_n vss vss vdd vdd ckc sky130_fd_sc_hd__dfrtp_1
* the timer's READY input, and the reset of CKC before the first trial
xrdytimer ready init vss vss vdd vdd rst_n sky130_fd_sc_hd__nor2_1

* step the bottom plates through 100 ohm; the top plates float, so the
* differential starts at zero and every level is reached by a step
vdif dif vss pwl(0 0 1 0)
bp bottom_p_src vss v = v(dif) / 2
bn bottom_n_src vss v = -v(dif) / 2
rdp bottom_p_src bottom_p 100
rdn bottom_n_src bottom_n 100

* couple each top plate through one kit MIM the size of 64 units
xcp bottom_p inp sky130_fd_pr__cap_mim_m3_1 w=41 l=41
xcn bottom_n inn sky130_fd_pr__cap_mim_m3_1 w=41 l=41
vcm cm vss 0.6
rbp cm inp 1g
rbn cm inn 1g

xcmp inp inn ckc dec ready vbp vdd vss comparator
.include $ROOT/spice/comparator.spice
.nodeset v(dec)=0

* load DEC and READY like the logic and their wires
xdecload dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_1
xrdyload ready vss vss vdd vdd ready_buf sky130_fd_sc_hd__buf_1
cdec dec vss 10f
crdy ready vss 10f

.control
set num_threads=1
save ckc dec ready

* 1 LSB differential; first trial 10 ns after its step, as in the comparator bench
let lsb = 2.34375e-3
let t_step = 1e-9
let t_edge1 = 11e-9
* release of the first trial to the next CKC, under the shortest DELAY 1 delay
* (8.8 ns, ss with low R and C); the bottom plates step as CKC falls
let gap = 8.75e-9
let gap_min = 8.7e-9
let gap_max = 8.8e-9
* 10 steps over +-1 LSB resolve 0.002 LSB
let steps = 10
let span = 1
let supply = @vdd[dc]
let half = supply / 2
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply

* first trials: +500, -500, +0.5 and -0.5 LSB
let first = vector(4)
let first[0] = 500
let first[1] = -500
let first[2] = 0.5
let first[3] = -0.5
let threshold = vector(4)
let first_ready_ns = vector(4)
let held_ready_ns = vector(4) * 0 + 1e3
let near_ready_ns = vector(4)
let unread = 0
let read = 0
let unbracketed = 0
let worst_gap = 0
let best_gap = 1
let t_rel_case = vector(4)
let d_ck_case = vector(4)

* every vector that outlives a run lives here, before the first run
let p = 0
let t_ramp = t_step + 0.5e-9
let t_e1b = t_edge1 + 0.2e-9
let t_fall1 = t_edge1 + 4e-9
let t_fall1b = t_fall1 + 0.2e-9
let t_far = 150e-9
let t_farb = t_far + 0.5e-9
let t_again = t_edge1 + 100e-9
let t_againb = t_again + 0.2e-9
let t_stop = 0
let t_look = 0
let t_rel = 0
let t_relb = 0
let d_ck = 0
let t_edge2 = 0
let t_e2b = 0
let from2 = 0
let look = 0
let hold_at = 0
let rise_ckc = 0
let fall_ckc = 0
let rise_ready = 0
let fall1 = 0
let rise2 = 0
let ready2 = 0
let fall2 = 0
let at_ready = 0
let held = 0
let after = 0
let want = 0
let kept = 0
let decided = 0
let lo = 0
let hi = 0
let mid = 0
let v_mid = 0
let ones = 0
let zeros = 0
let k = 0

let c = 0
while c < 4
  let p = first[c] * lsb

  * release of the first trial, from one run with the second step far off; a full-scale
  * input is then held and decided again, DEC unchanged, for the fastest decision
  alter @vdif[pwl] = [ 0 0 $&t_step 0 $&t_ramp $&p $&t_far $&p $&t_farb 0 ]
  let t_stop = t_edge1 + 8e-9
  if abs(first[c]) > 1
    alter @vclk[pwl] = [ 0 0 $&t_edge1 0 $&t_e1b 1 $&t_fall1 1 $&t_fall1b 0 $&t_again 0 $&t_againb 1 ]
    let t_stop = t_again + 4e-9
  else
    alter @vclk[pwl] = [ 0 0 $&t_edge1 0 $&t_e1b 1 $&t_fall1 1 $&t_fall1b 0 ]
  end
  * 50 ps largest step: within 0.002 LSB and 5 ps of a 5 ps, reltol 1e-4 run at ss_cold
  tran 50p $&t_stop
  let rise_ckc = -1e30
  let fall_ckc = -1e30
  let rise_ready = -1e30
  let held = -1e30
  let t_look = t_edge1 + 7e-9
  meas tran rise_ckc when v(ckc)=$&half rise=1 from=$&t_edge1
  meas tran rise_ready when v(ready)=$&half rise=1 from=$&t_edge1
  meas tran fall_ckc when v(ckc)=$&half fall=1 from=$&t_edge1
  meas tran held find v(dec) at=$&t_look
  if rise_ckc < -1e29 or rise_ready < -1e29 or fall_ckc < -1e29 or held < -1e29
    echo "first trial $&c: a measure found nothing"
    quit 1
  end
  let want = 0
  if first[c] > 0
    let want = 1
  end
  let kept = 0
  if held > half
    let kept = 1
  end
  if abs(kept - want) > 0.5 or (held > low_limit and held < high_limit)
    echo "first trial $&c: wrong decision"
    quit 1
  end
  if abs(first[c]) > 1
    let rise2 = -1e30
    let ready2 = -1e30
    let held = -1e30
    let t_look = t_stop - 1e-9
    meas tran rise2 when v(ckc)=$&half rise=1 from=$&t_again
    meas tran ready2 when v(ready)=$&half rise=1 from=$&t_again
    meas tran held find v(dec) at=$&t_look
    if rise2 < -1e29 or ready2 < -1e29 or held < -1e29
      echo "held full-scale trial $&c: a measure found nothing"
      quit 1
    end
    let kept = 0
    if held > half
      let kept = 1
    end
    if abs(kept - want) > 0.5 or (held > low_limit and held < high_limit)
      echo "held full-scale trial $&c: wrong decision"
      quit 1
    end
    let held_ready_ns[c] = (ready2 - rise2) * 1e9
  end
  let d_ck = rise_ckc - t_edge1
  let t_rel = fall_ckc
  let first_ready_ns[c] = (rise_ready - rise_ckc) * 1e9
  let t_rel_case[c] = t_rel
  let d_ck_case[c] = d_ck
  destroy all

  * bisect the second trial's threshold between -span and +span LSB
  let lo = -span
  let hi = span
  let ones = 0
  let zeros = 0
  let k = 0
  while k < steps
    let mid = (lo + hi) / 2
    let v_mid = mid * lsb
    let t_rel = t_rel_case[c]
    let d_ck = d_ck_case[c]
    let t_relb = t_rel + 0.5e-9
    let t_edge2 = t_rel + gap - d_ck
    let t_e2b = t_edge2 + 0.2e-9
    alter @vdif[pwl] = [ 0 0 $&t_step 0 $&t_ramp $&p $&t_rel $&p $&t_relb $&v_mid ]
    alter @vclk[pwl] = [ 0 0 $&t_edge1 0 $&t_e1b 1 $&t_fall1 1 $&t_fall1b 0 $&t_edge2 0 $&t_e2b 1 ]
    let t_stop = t_edge2 + 6e-9
    tran 50p $&t_stop

    * the first trial must release where it did, and the second CKC follow within the gap
    let fall1 = -1e30
    let rise2 = -1e30
    let ready2 = -1e30
    let fall2 = -1e30
    let from2 = t_rel + 1e-9
    meas tran fall1 when v(ckc)=$&half fall=1 from=$&t_edge1
    meas tran rise2 when v(ckc)=$&half rise=1 from=$&from2
    meas tran ready2 when v(ready)=$&half rise=1 from=$&from2
    meas tran fall2 when v(ckc)=$&half fall=1 from=$&from2
    if fall1 < -1e29 or rise2 < -1e29 or ready2 < -1e29 or fall2 < -1e29
      let unread = unread + 1
      let k = steps
    else
      let after = rise2 - fall1
      if after > worst_gap
        let worst_gap = after
      end
      if after < best_gap
        let best_gap = after
      end
      let at_ready = -1e30
      let held = -1e30
      let look = ready2 + 50p
      let hold_at = ready2 + 1.5e-9
      meas tran at_ready find v(dec) at=$&look
      meas tran held find v(dec) at=$&hold_at
      if at_ready < -1e29 or held < -1e29 or (held > low_limit and held < high_limit)
        let unread = unread + 1
        let k = steps
      else
        let decided = 0
        if at_ready > half
          let decided = 1
        end
        let kept = 0
        if held > half
          let kept = 1
        end
        if abs(decided - kept) > 0.5
          let unread = unread + 1
          let k = steps
        end
        if decided = 1
          let hi = mid
          let ones = ones + 1
        else
          let lo = mid
          let zeros = zeros + 1
        end
        let near_ready_ns[c] = (ready2 - rise2) * 1e9
        let read = read + 1
      end
    end
    destroy all
    let k = k + 1
  end
  if ones = 0 or zeros = 0
    let unbracketed = unbracketed + 1
  end
  let threshold[c] = (lo + hi) / 2
  let c = c + 1
end

if unread > 0 or read < 4 * steps
  echo "a bisection step's decision was not read"
  quit 1
end
if unbracketed > 0
  echo "a threshold lies outside the bisection span"
  quit 1
end
if worst_gap > gap_max or best_gap < gap_min
  echo "release to the next CKC left its window"
  quit 1
end

let memory_shift_plus_lsb = threshold[0] - threshold[2]
let memory_shift_minus_lsb = threshold[1] - threshold[3]
let comparator_memory_lsb = abs(memory_shift_plus_lsb)
if abs(memory_shift_minus_lsb) > comparator_memory_lsb
  let comparator_memory_lsb = abs(memory_shift_minus_lsb)
end
let threshold_after_plus500_lsb = threshold[0]
let threshold_after_minus500_lsb = threshold[1]
let threshold_after_plus_half_lsb = threshold[2]
let threshold_after_minus_half_lsb = threshold[3]
* decision times: full-scale trials as DEC changes or holds, and the fastest of them
let fullscale_plus_ready_ns = first_ready_ns[0]
let fullscale_minus_ready_ns = first_ready_ns[1]
let fastest_ready_ns = held_ready_ns[0]
let c = 0
while c < 2
  if first_ready_ns[c] < fastest_ready_ns
    let fastest_ready_ns = first_ready_ns[c]
  end
  if held_ready_ns[c] < fastest_ready_ns
    let fastest_ready_ns = held_ready_ns[c]
  end
  let c = c + 1
end
let near_threshold_ready_ns = near_ready_ns[0]
let c = 1
while c < 4
  if near_ready_ns[c] > near_threshold_ready_ns
    let near_threshold_ready_ns = near_ready_ns[c]
  end
  let c = c + 1
end
let release_to_ckc_ns = worst_gap * 1e9
print threshold_after_plus500_lsb threshold_after_minus500_lsb
print threshold_after_plus_half_lsb threshold_after_minus_half_lsb
print memory_shift_plus_lsb memory_shift_minus_lsb comparator_memory_lsb
print fullscale_plus_ready_ns fullscale_minus_ready_ns fastest_ready_ns
print near_threshold_ready_ns release_to_ckc_ns

* report the simulator's own time
rusage all
.endc
.end
