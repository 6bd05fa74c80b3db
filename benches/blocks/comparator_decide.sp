comparator decisions at half an LSB, CKC through a kit cell

.param lsb=2.34375m
.param period=40n

vdd vdd 0 {vdd}
vss vss 0 0

xbias vbp vbn vdd vss bias

* clock CKC through a kit buffer, 10 ns high in 40 ns
vclk clk_src vss pulse(0 {vdd} 20n 0.2n 0.2n 10n {period})
xclk clk_src vss vss vdd vdd ckc sky130_fd_sc_hd__buf_1

* step the bottom plates through 100 ohm, 10 ns before each CKC
* The cycles take +0.5 -0.5 -0.5 +64 -0.5 -500 +0.5 +0.5 LSB. The top plates
* float, so the input starts at zero and every level is reached by a step.
vdif dif vss pwl(0 0 5n 0 5.5n {0.5*lsb}
+ 50n {0.5*lsb} 50.5n {-0.5*lsb}
+ 130n {-0.5*lsb} 130.5n {64*lsb}
+ 170n {64*lsb} 170.5n {-0.5*lsb}
+ 210n {-0.5*lsb} 210.5n {-500*lsb}
+ 250n {-500*lsb} 250.5n {0.5*lsb})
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

* load DEC and READY like the logic, the timer and their wires
xdecload dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_1
xrdyload ready vss vss vdd vdd ready_buf sky130_fd_sc_hd__buf_1
xrdytimer ready vss vss vdd vdd ready_timer sky130_fd_sc_hd__inv_1
cdec dec vss 10f
crdy ready vss 10f

.control
set num_threads=1
save ckc dec ready inp inn vdd
tran 20p 340n

let half = v(vdd)[0] / 2
let low_limit = 0.1 * v(vdd)[0]
let high_limit = 0.9 * v(vdd)[0]
let expected = vector(8)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 0
let expected[6] = 1
let expected[7] = 1
let missing = 0
let errors = 0
let worst = 0
let dec_plus = -1
let dec_minus = -1
let ready_plus_ns = -1
let ready_minus_ns = -1

* check each decision after READY and before the next CKC, against mid-supply; a failed
* measure keeps its preset, and a held level off the rails is no decision
let k = 0
while k < 8
  let start = 19n + k * 40n
  let stop = start + 11n
  let hold_at = start + 38n
  let rise_ckc = -1e30
  let rise_ready = -1e30
  let held = -1e30
  meas tran rise_ckc when v(ckc)=$&half rise=1 from=$&start to=$&stop
  meas tran rise_ready when v(ready)=$&half rise=1 from=$&start to=$&stop
  meas tran held find v(dec) at=$&hold_at
  if rise_ckc < -1e29 or rise_ready < -1e29 or held < -1e29
    let missing = missing + 1
  else
    let delay = rise_ready - rise_ckc
    if delay > worst
      let worst = delay
    end
    let at_ready = -1e30
    let look = rise_ready + 50p
    meas tran at_ready find v(dec) at=$&look
    if at_ready < -1e29
      let missing = missing + 1
    end
    let decided = 0
    if at_ready > half
      let decided = 1
    end
    let kept = 0
    if held > half
      let kept = 1
    end
    let wrong = abs(decided - expected[k]) + abs(kept - expected[k])
    if held > low_limit and held < high_limit
      let wrong = wrong + 1
    end
    if wrong > 0
      let errors = errors + 1
    end
    if k = 0
      let dec_plus = decided
      let ready_plus_ns = delay * 1e9
    end
    if k = 1
      let dec_minus = decided
      let ready_minus_ns = delay * 1e9
    end
  end
  let k = k + 1
end

let comparator_ready_ns = worst * 1e9
let comparator_errors = errors + missing
print dec_plus ready_plus_ns dec_minus ready_minus_ns
print comparator_ready_ns comparator_errors

* report the simulator's own time
rusage all
.endc
.end
