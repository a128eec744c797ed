comparator: decisions, resolution, kickback, charge and offset of the StrongARM latch

.param rsource=100k

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* INPUTS
* Each step lands just after a fire falls. The first fire after it sees 2.45 time constants of
* settling, and the decision is read after seven more fires.
Vsourcep sourcep 0 PWL(0 {vdd/2}
+ 1.01u {vdd/2} 1.012u {vdd/2-0.5m}
+ 9.01u {vdd/2-0.5m} 9.012u {vdd/2+0.5m}
+ 17.01u {vdd/2+0.5m} 17.012u {vdd/2-0.15m}
+ 25.01u {vdd/2-0.15m} 25.012u {vdd/2+0.15m}
+ 33.01u {vdd/2+0.15m} 33.012u {vdd/2-0.5m})
Vsourcen sourcen 0 PWL(0 {vdd/2}
+ 1.01u {vdd/2} 1.012u {vdd/2+0.5m}
+ 9.01u {vdd/2+0.5m} 9.012u {vdd/2-0.5m}
+ 17.01u {vdd/2-0.5m} 17.012u {vdd/2+0.15m}
+ 25.01u {vdd/2+0.15m} 25.012u {vdd/2-0.15m}
+ 33.01u {vdd/2-0.15m} 33.012u {vdd/2+0.5m})

* Half the differential trial input of the offset search on each side, zero in the main transient
Vtrialp trialp sourcep 0
Vtrialn sourcen trialn 0
Rsourcep trialp inp {rsource}
Rsourcen trialn inn {rsource}
Xloadp inp 0 cap_cmim w=36.5u l=36.5u
Xloadn inn 0 cap_cmim w=36.5u l=36.5u

* FIRE
Vfire firesource 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Rfire firesource fire 1k

Xdut vdd 0 inp inn fire cmp puktrim_comparator
Xlogic logicout cmp vlogic 0 sg13g2_inv_1

.save v(cmp) v(inp) v(inn) v(sourcep) v(sourcen) v(fire) i(Vdd) v(vdd) v(xdut.setb) v(xdut.resetb)

.control
tran 1n 42u
let vmid = mean(v(vdd))/2
set midtext = "$&vmid"

* DECISIONS
meas tran cmp_m1mv find v(cmp) at=9.005u
meas tran cmp_p1mv find v(cmp) at=17.005u
meas tran cmp_m03mv find v(cmp) at=25.005u
meas tran cmp_p03mv find v(cmp) at=33.005u
meas tran cmp_m1mv_held find v(cmp) at=41.005u
let decision_m1mv = cmp_m1mv gt vmid
let decision_p1mv = cmp_p1mv gt vmid
let decision_m03mv = cmp_m03mv gt vmid
let decision_p03mv = cmp_p03mv gt vmid
let decision_m1mv_held = cmp_m1mv_held gt vmid
print decision_m1mv decision_p1mv decision_m03mv decision_p03mv decision_m1mv_held

* RESOLUTION TIME
* Taken at settled fires of +1 mV and -1 mV, from fire at vdd/2 until one latch buffer output passes
* vdd/2. That happens at every fire whatever the held state, so it holds under mismatch too.
let latched = (v(xdut.setb)+v(xdut.resetb)+abs(v(xdut.setb)-v(xdut.resetb)))/2
meas tran resolve_p1mv trig v(fire) val=$&vmid rise=1 from=16.4u targ latched val=$&vmid rise=1 from=16.4u
meas tran resolve_m1mv trig v(fire) val=$&vmid rise=1 from=40.4u targ latched val=$&vmid rise=1 from=40.4u
let resolve_ns = 1e9*(resolve_p1mv+resolve_m1mv+abs(resolve_p1mv-resolve_m1mv))/2
print resolve_ns

* KICKBACK
* The charge left on the inputs after the decision counts, because the OTA outputs are high-impedance
* nodes. The peak during the 2 ns of the fire edge is printed for information.
let common = v(inp)-v(sourcep)
let differential = v(inp)-v(inn)-v(sourcep)+v(sourcen)
meas tran common_before find common at=16.49u
meas tran common_after find common at=16.51u
meas tran differential_before find differential at=16.49u
meas tran differential_after find differential at=16.51u
meas tran common_high max common from=16.49u to=16.51u
meas tran common_low min common from=16.49u to=16.51u
let kickback_mv = 1000*abs(common_after-common_before)
let kickback_diff_mv = 1000*abs(differential_after-differential_before)
let kick_up = common_high-common_before
let kick_down = common_before-common_low
let kickback_peak_mv = 1000*(kick_up+kick_down+abs(kick_up-kick_down))/2
print kickback_mv kickback_diff_mv kickback_peak_mv

* SUPPLY CHARGE AND IDLE CURRENT
meas tran supply_charge integ i(Vdd) from=16.45u to=17.45u
meas tran supply_idle avg i(Vdd) from=17.3u to=17.45u
let charge_fc = -supply_charge*1e15
let idle_na = -supply_idle*1e9
print charge_fc idle_na

* OFFSET BY BISECTION
* Every trial is one fire from a settled operating point, as after an integration window, so no
* kickback or held state carries over. Twelve halvings of +-12 mV leave 6 uV.
setplot const
let low = -12m
let high = 12m
repeat 12
  let trial = (low+high)/2
  let side = trial/2
  alter vtrialp dc = $&side
  alter vtrialn dc = $&side
  tran 1n 0.9u
  meas tran decision find v(cmp) at=0.85u
  set decided = "$&decision"
  setplot const
  if $decided > $midtext
    let high = trial
  else
    let low = trial
  end
end
let offset_mv = 1000*(low+high)/2
print offset_mv
.endc

.end
