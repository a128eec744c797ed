puktrim stored trim code replayed at the calibration temperature and at both ends of the range
.include charge_amp.inc

* STORED CODE
* The code comes from the calibration deck as the parameter stored_code. The preset and the bypass
* follow the controller's sequence, with the mid-scale code until 32.3 us and the stored code after.
.subckt code_source vdd vss clk pgood bypass cmp cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done
vcal cal vss pwl(0 {vdd} 12.3u {vdd} 12.302u 0)
vrstout rstout vss pwl(0 {vdd} 12.3u {vdd} 12.302u 0)
vdone done vss pwl(0 0 12.3u 0 12.302u {vdd})
vfire fire vss 0
vhalf half vss 0
vtrim5 trim5 vss pwl(0 0 32.3u 0 32.302u {vdd*floor(stored_code/32)})
vtrim4 trim4 vss pwl(0 {vdd} 32.3u {vdd} 32.302u {vdd*(floor(stored_code/16)-2*floor(stored_code/32))})
vtrim3 trim3 vss pwl(0 {vdd} 32.3u {vdd} 32.302u {vdd*(floor(stored_code/8)-2*floor(stored_code/16))})
vtrim2 trim2 vss pwl(0 {vdd} 32.3u {vdd} 32.302u {vdd*(floor(stored_code/4)-2*floor(stored_code/8))})
vtrim1 trim1 vss pwl(0 {vdd} 32.3u {vdd} 32.302u {vdd*(floor(stored_code/2)-2*floor(stored_code/4))})
vtrim0 trim0 vss pwl(0 {vdd} 32.3u {vdd} 32.302u {vdd*(stored_code-2*floor(stored_code/2))})
.ends code_source

.include recalibration_circuit.inc

* REPLAYS
* The mismatch draw is made once when the deck is read, so every temperature sees the same devices.
* The first replay runs at the calibration temperature. scripts/recalibration.py writes one block
* for each further temperature in place of the marker line.
.control
tran 20n 48u 0 100n
let vod = v(outp)-v(outn)
let vgate = v(inpg)-v(inp)
meas tran vos_replay avg vgate from=24u to=48u
meas tran vod_pretrim avg vod from=24u to=32u
meas tran vod_stored avg vod from=40u to=48u
let replay_offset_before_mv = 1000*vod_pretrim
let replay_residual_mv = 1000*vod_stored
let replay_bench_offset_mv = 1000*vos_replay
let replay_draw_check_uv = 1e6*@n.xcmp.xminp.nsg13_lv_nmos[delvto]
print replay_bench_offset_mv replay_offset_before_mv replay_residual_mv replay_draw_check_uv
* FURTHER TEMPERATURES
.endc
.end
