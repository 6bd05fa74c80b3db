double-tail latch at half an LSB after the preamplifier

.param cm=0.45
.param differential=7.02m
.param period=50n

vdd vdd 0 {vdd}
vss vss 0 0

* drive CKC through a kit buffer
vclk clk_src vss pulse(0 {vdd} 20n 0.2n 0.2n 15n {period})
xclk clk_src vss vss vdd vdd ckc sky130_fd_sc_hd__buf_1

* drive the inputs at the preamp output level through about its output
* impedance, 6 x 1.17 mV differential with the sign + - - + per cycle
vcm cmn vss {cm}
vdif dif vss pwl(0 {differential} 55n {differential} 55.2n {-differential} 155n {-differential} 155.2n {differential})
bp inp_src vss v = v(cmn) + v(dif) / 2
bn inn_src vss v = v(cmn) - v(dif) / 2
rp inp_src inp 100k
rn inn_src inn 100k
cp inp vss 10f
cn inn vss 10f

xdut inp inn ckc dec ready vdd vss double_tail_latch

* load DEC and READY with logic input buffers, the timer input and wires
xdecload dec vss vss vdd vdd dec_buf sky130_fd_sc_hd__buf_1
xrdyload ready vss vss vdd vdd ready_buf sky130_fd_sc_hd__buf_1
xrdytimer ready vss vss vdd vdd ready_timer sky130_fd_sc_hd__inv_1
cdec dec vss 10f
crdy ready vss 10f

.control
set num_threads=1
save ckc dec ready vdd
tran 20p 220n

let half = v(vdd)[0] / 2
let low_limit = 0.1 * v(vdd)[0]
let high_limit = 0.9 * v(vdd)[0]
let expected = vector(4)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 0
let expected[3] = 1
let missing = 0
let errors = 0
let worst = 0
let release = 0
let lead = 1

* check each cycle's timing and its decision after READY and through reset, against
* mid-supply; a failed measure keeps its preset, and a held level off the rails is no decision
let k = 0
while k < 4
  let start = 19n + k * 50n
  let stop = start + 15n
  let hold_at = start + 49n
  let rise_ckc = -1e30
  let rise_ready = -1e30
  let fall_ckc = -1e30
  let fall_ready = -1e30
  let held = -1e30
  meas tran rise_ckc when v(ckc)=$&half rise=1 from=$&start to=$&stop
  meas tran rise_ready when v(ready)=$&half rise=1 from=$&start to=$&stop
  meas tran fall_ckc when v(ckc)=$&half fall=1 from=$&start to=$&stop+5n
  meas tran fall_ready when v(ready)=$&half fall=1 from=$&start to=$&stop+5n
  meas tran held find v(dec) at=$&hold_at
  if rise_ckc < -1e29 or rise_ready < -1e29 or fall_ckc < -1e29 or fall_ready < -1e29 or held < -1e29
    let missing = missing + 1
  else
    let delay = rise_ready - rise_ckc
    if delay > worst
      let worst = delay
    end
    let gap = fall_ready - fall_ckc
    if gap > release
      let release = gap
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
  end
  let k = k + 1
end

* check that DEC moves before READY rises where the decision changes
let change = -1e30
meas tran change when v(dec)=$&half fall=1 from=69n to=85n
let rise_ready = -1e30
meas tran rise_ready when v(ready)=$&half rise=1 from=69n to=85n
if change < -1e29 or rise_ready < -1e29
  let missing = missing + 1
else
  let lead = rise_ready - change
end
let change = -1e30
meas tran change when v(dec)=$&half rise=1 from=169n to=185n
let rise_ready = -1e30
meas tran rise_ready when v(ready)=$&half rise=1 from=169n to=185n
if change < -1e29 or rise_ready < -1e29
  let missing = missing + 1
else
  if rise_ready - change < lead
    let lead = rise_ready - change
  end
end

let latch_ready_ns = worst * 1e9
let latch_release_ns = release * 1e9
let latch_dec_lead_ps = lead * 1e12
let latch_errors = errors + missing
print latch_ready_ns latch_release_ns latch_dec_lead_ps latch_errors

* report the simulator's own time
rusage all
.endc
.end
