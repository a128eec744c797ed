puktrim calibration at one temperature, keeping the code for the replay deck
.include controller.inc
.include charge_amp.inc

.subckt code_source vdd vss clk pgood bypass cmp cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done
Xctl vdd vss clk pgood bypass cmp cal rstout fire half trim5 trim4 trim3 trim2 trim1 trim0 done cal_controller
.ends code_source

.include recalibration_circuit.inc

.control
tran 20n 160u 0 100n
let vod = v(outp)-v(outn)
let vgate = v(inpg)-v(inp)
meas tran vos_applied avg vgate from=24u to=160u
meas tran vod_before avg vod from=24u to=32u
meas tran vod_after avg vod from=152u to=160u
meas tran vsupply_avg avg v(vdd) from=152u to=160u
let trim_code = (32*v(trim5)+16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/vsupply_avg
meas tran stored_code find trim_code at=150u
meas tran half_after find v(half) at=150u
let offset_before_mv = 1000*vod_before
let residual_mv = 1000*vod_after
let bench_offset_mv = 1000*vos_applied
let draw_check_uv = 1e6*@n.xcmp.xminp.nsg13_lv_nmos[delvto]
print bench_offset_mv offset_before_mv residual_mv draw_check_uv
.endc
.end
