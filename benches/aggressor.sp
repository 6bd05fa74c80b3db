* andante supply aggressor bench

* the macro held in reset and tracking, so that only the aggressor disturbs the supply
vsup vdd_src 0 {vdd}
vref vref_src 0 {vref}
vinp inp_src 0 0.6
vinn inn_src 0 0.6
vclk s_clk 0 {vdd}
vrst s_rst_n 0 0
vrange s_range 0 0
vtest s_test 0 0
vdelay0 s_delay0 0 0
vdelay1 s_delay1 0 0
vsclk s_sclk 0 0
vsen s_sen 0 0
vsin s_sin 0 0

.param agg_start = 200n
.include $ROOT/benches/aggressor.spice
.include $ROOT/spice/andante_logic_cosim.spice
.include $ROOT/benches/harness.spice

.control
set num_threads=1
save i(vsup) v(vdd) v(vss)
tran 1n 2u 0 $max_step

* preset every measure, so that a failed one is caught
set measures = ( quiet_ma quiet_vdd quiet_vss high_ma low_ma rms_ma2 vdd_high vdd_low vss_high vss_low )
foreach m $measures
  let $m = -1e30
end

* supply current and bounce over two aggressor periods after the quiet start
let supply_ma = -1e3 * i(vsup)
meas tran quiet_ma avg supply_ma from=100n to=190n
meas tran quiet_vdd avg v(vdd) from=100n to=190n
meas tran quiet_vss avg v(vss) from=100n to=190n
meas tran high_ma max supply_ma from=380n to=1980n
meas tran low_ma min supply_ma from=380n to=1980n
let disturbance_ma2 = (supply_ma - quiet_ma) * (supply_ma - quiet_ma)
meas tran rms_ma2 avg disturbance_ma2 from=380n to=1980n
let rms_ma = sqrt(rms_ma2)
meas tran vdd_high max v(vdd) from=380n to=1980n
meas tran vdd_low min v(vdd) from=380n to=1980n
meas tran vss_high max v(vss) from=380n to=1980n
meas tran vss_low min v(vss) from=380n to=1980n

let missing = 0
foreach m $measures
  if $m < -1e29
    echo "error: measure $m failed"
    let missing = missing + 1
  end
end
if missing = 0
  let up = abs(high_ma - quiet_ma)
  let down = abs(low_ma - quiet_ma)
  let peak_ma = (up + down + abs(up - down)) / 2
  let up = abs(vdd_high - quiet_vdd)
  let down = abs(vdd_low - quiet_vdd)
  let vdd_bounce_mv = 1e3 * (up + down + abs(up - down)) / 2
  let up = abs(vss_high - quiet_vss)
  let down = abs(vss_low - quiet_vss)
  let vss_bounce_mv = 1e3 * (up + down + abs(up - down)) / 2
  print peak_ma rms_ma vdd_bounce_mv vss_bounce_mv
end
rusage all
.endc
.end
