midbias wake-up, start-up hand-over and power-down with the island load
.include cir/midbias.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

.param ten=100n tboost_on=120n tboost_off=230n tpd=1230n tedge=100p

* SUPPLIES
vdd vdd 0 {vdd}
vcells vcells 0 {vdd}

* CONTROL
* The sources give the inverter inputs, so each is the opposite of its pin.
* The clamp stays on until start-up ends, because it is the bottom switch of
* the start-up divider.
vsteady steady_in 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tpd} {vdd} {tpd+tedge} 0)
vboost boost_in 0 pwl(0 0 {tboost_on} 0 {tboost_on+tedge} {vdd} {tboost_off} {vdd} {tboost_off+tedge} 0)
vsink sink_in 0 pwl(0 0 {tboost_off} 0 {tboost_off+tedge} {vdd} {tpd} {vdd} {tpd+tedge} 0)
xinv_steady steady_n steady_in vcells 0 sg13g2_inv_1
xinv_boost boost_n boost_in vcells 0 sg13g2_inv_1
xinv_sink sink sink_in vcells 0 sg13g2_inv_1

xdut mid steady_n boost_n sink vdd 0 midbias

* ISLAND LOAD
* 8.5 pF in all, the two DC-block islands behind 2.6 kohm as in the core,
* and three lumped bit islands behind 10 kohm
xri1 mid island1 0 rppd w=1u l=10u
xci1 island1 0 cap_cmim w=36.5u l=36.5u
xri2 mid island2 0 rppd w=1u l=10u
xci2 island2 0 cap_cmim w=36.5u l=36.5u
xri3 mid island3 0 rppd w=1u l=38.65u
xci3 island3 0 cap_cmim w=31.6u l=31.6u
xri4 mid island4 0 rppd w=1u l=38.65u
xci4 island4 0 cap_cmim w=31.6u l=31.6u
xri5 mid island5 0 rppd w=1u l=38.65u
xci5 island5 0 cap_cmim w=31.6u l=31.6u

* STATIC COPIES
* Two unloaded copies on their own supply hold the steady-only and the
* both-on states, so the ratio step is seen apart from island charging.
vref vref 0 {vdd}
xinv_low low vcells vcells 0 sg13g2_inv_1
xinv_high high 0 vcells 0 sg13g2_inv_1
xsteady mid_steady low high low vref 0 midbias
xboth mid_both low low high vref 0 midbias

.control
set num_threads=1
save v(mid) v(island1) v(island2) v(island3) v(island4) v(island5) v(mid_steady) v(mid_both) i(vdd)
tran 0.1n 1630n
let ten = 100e-9
let tboost_off = 230e-9
let tpd = 1230e-9
let failed = 0

* SETTLING
let settle = 0
foreach node mid island1 island2 island3 island4 island5
  let final_$node = -1
  meas tran final_$node find v($node) at=1229n
  if final_$node < 0.1
    echo "ERROR: no final value on $node"
    let failed = failed + 1
  end
  let error_$node = abs(v($node)/final_$node - 1)
  let tin_$node = -1
  meas tran tin_$node when error_$node=0.02 cross=last from=100n to=1229n
  if tin_$node < ten
    echo "ERROR: $node never reaches its 2% band"
    let failed = failed + 1
  end
  if tin_$node - ten > settle
    let settle = tin_$node - ten
  end
end
let settle_ns = settle*1e9

* HAND-OVER STEP
* The peak distance from the final value after start-up ends also counts charge
* still flowing into the islands. The static copies give the ratio error alone.
let deviation = abs(v(mid) - final_mid)
let step_peak = -1
meas tran step_peak max deviation from=230n to=1229n
if step_peak < 0
  echo "ERROR: no step measured"
  let failed = failed + 1
end
let step_pct = 100*step_peak/final_mid

let static_steady = -1
let static_both = -1
meas tran static_steady find v(mid_steady) at=1229n
meas tran static_both find v(mid_both) at=1229n
if static_steady < 0.1 or static_both < 0.1
  echo "ERROR: no static divider output"
  let failed = failed + 1
end
let ratio_step_pct = 100*abs(static_steady/static_both - 1)

* STEADY CURRENT
let idd_steady = -1
meas tran idd_steady avg i(vdd) from=730n to=1230n
if idd_steady >= 0
  echo "ERROR: no steady supply current"
  let failed = failed + 1
end
let idd_steady_ua = -idd_steady*1e6

* POWER-DOWN DISCHARGE
let discharge = 0
foreach node mid island1 island2 island3 island4 island5
  let tout_$node = -1
  meas tran tout_$node when v($node)=0.01 cross=last from=1230n to=1630n
  if tout_$node < tpd
    echo "ERROR: $node stays above 10 mV in power-down"
    let failed = failed + 1
  end
  if tout_$node - tpd > discharge
    let discharge = tout_$node - tpd
  end
end
let pd_discharge_ns = discharge*1e9

* POWER-DOWN CURRENT
let idd_pd = 1
meas tran idd_pd avg i(vdd) from=1530n to=1630n
if idd_pd > 0
  echo "ERROR: no power-down supply current"
  let failed = failed + 1
end
let idd_pd_ua = -idd_pd*1e6

if failed > 0
  echo "ERROR: $&failed measurements failed"
  quit 1
end
echo "settle_ns = $&settle_ns"
echo "step_pct = $&step_pct"
echo "ratio_step_pct = $&ratio_step_pct"
echo "idd_steady_ua = $&idd_steady_ua"
echo "pd_discharge_ns = $&pd_discharge_ns"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
