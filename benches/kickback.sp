* Kickback bench: hold pair sampling edges against the loop, gain 4
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_block.inc

* Column held at the reset level
* A read closes SHR and SHS before the column moves, so both edges meet OUTB
* at the reset level. The column step lies past the run.
.param vreset = 1.0
.param dcol = 0.25
.param col_step = 1

* Read order at gain 4
* The clamp opens 1 us before SHR closes, not 50 ns as in a read, so that the
* loop has settled from the clamp's own kick and the figures below belong to
* the sampling edges alone.
.param g4 = 1
.param en_rise = 0.1u
.param clamp_fall = 1.1u
.param shr_rise = 2.15u
.param shr_fall = 2.95u
.param shs_rise = 3.05u
.param shs_fall = 1

* Discharge each hold capacitor and its ADC load before its edge
* An ideal switch empties HOLD_R until 50 ns before SHR closes, and HOLD_S
* until 50 ns before SHS closes, the worst charge that an edge can draw.
.model sw_empty sw vt=0.5 vh=0.1 ron=10 roff=1e12
vemr empty_r 0 pwl(0 0 1.5u 0 1.501u 1 2.1u 1 2.101u 0)
vems empty_s 0 pwl(0 0 2.3u 0 2.301u 1 3.0u 1 3.001u 0)
semr HOLD_R 0 empty_r 0 sw_empty
sems HOLD_S 0 empty_s 0 sw_empty

.control
set num_threads=1
save v(VDD) v(SHR) v(SHS) v(HOLD_R) v(HOLD_S) v(xana.INM) v(xana.OUTA) v(xana.OUTB)
tran 0.2n 3.85u 0 0.5n

meas tran vsupply find v(VDD) at=1u
let half = vsupply / 2
let gain_setting = 4
print gain_setting
let ok = 1

* Measure each edge, SHR then SHS
foreach edge 1 2
  if $edge = 1
    set name = shr
    meas tran tedge when v(SHR)=$&half rise=1
    let tplanned = 2.15u
    let tend = tedge + 750n
  else
    set name = shs
    meas tran tedge when v(SHS)=$&half rise=1
    let tplanned = 3.05u
    let tend = 3.84u
  end
  let tpre = tedge - 25n
  let tpre_end = tedge - 5n

  * Levels before the edge
  meas tran outa_pre avg v(xana.OUTA) from=$&tpre to=$&tpre_end
  meas tran outb_pre avg v(xana.OUTB) from=$&tpre to=$&tpre_end
  meas tran inm_pre avg v(xana.INM) from=$&tpre to=$&tpre_end
  if $edge = 1
    meas tran hold_pre find v(HOLD_R) at=$&tpre_end
  else
    meas tran hold_pre find v(HOLD_S) at=$&tpre_end
  end
  meas tran outa_drift pp v(xana.OUTA) from=$&tpre to=$&tpre_end
  let outa_v_$name = outa_pre
  let outb_v_$name = outb_pre
  let inm_v_$name = inm_pre
  let hold_v_$name = hold_pre
  print outa_v_$name outb_v_$name inm_v_$name hold_v_$name

  * Check the operating point that the figures assume
  if abs(tedge - tplanned) > 20n
    echo "kickback: the $name edge is not where the sequence puts it"
    let ok = 0
  end
  if abs(outb_pre - 1.8) > 0.05
    echo "kickback: OUTB is not at the reset level before the $name edge"
    let ok = 0
  end
  if abs(hold_pre) > 0.01
    echo "kickback: the hold capacitor is not discharged before the $name edge"
    let ok = 0
  end
  if outa_drift > 0.5m
    echo "kickback: OUTA is still moving before the $name edge"
    let ok = 0
  end

  * Peak disturbances after the edge
  * The switch starts to conduct before its gate crosses half the supply, so
  * each window opens 5 ns before the edge, where the levels above end.
  meas tran inm_max max v(xana.INM) from=$&tpre_end to=$&tend
  meas tran inm_min min v(xana.INM) from=$&tpre_end to=$&tend
  meas tran outb_max max v(xana.OUTB) from=$&tpre_end to=$&tend
  meas tran outb_min min v(xana.OUTB) from=$&tpre_end to=$&tend
  let inm_peak = inm_max - inm_pre
  if inm_pre - inm_min > inm_peak
    let inm_peak = inm_pre - inm_min
  end
  let outb_peak = outb_max - outb_pre
  if outb_pre - outb_min > outb_peak
    let outb_peak = outb_pre - outb_min
  end
  let inm_peak_mv_$name = inm_peak * 1e3
  let outb_peak_mv_$name = outb_peak * 1e3
  let ratio_pct = 100 * inm_peak / outb_peak
  let ratio_pct_$name = ratio_pct
  print inm_peak_mv_$name outb_peak_mv_$name ratio_pct_$name

  * Time for OUTA to come back within 0.1 % of its level
  let outa_error = abs(v(xana.OUTA) - outa_pre)
  let outa_tolerance = 1e-3 * outa_pre
  meas tran outa_error_max max outa_error from=$&tpre_end to=$&tend
  meas tran outa_error_end find outa_error at=$&tend
  let return_ns = 0
  if outa_error_end > outa_tolerance
    echo "kickback: OUTA is not back within 0.1 % by the end of the window after the $name edge"
    let ok = 0
  else
    if outa_error_max > outa_tolerance
      meas tran treturn when outa_error=$&outa_tolerance fall=last from=$&tpre_end to=$&tend
      let return_ns = (treturn - tedge) * 1e9
    end
  end
  let return_ns_$name = return_ns
  print return_ns_$name
end

* Worse of the two edges
if ok
  let kickback_ratio_pct = ratio_pct_shr
  if ratio_pct_shs > ratio_pct_shr
    let kickback_ratio_pct = ratio_pct_shs
  end
  let outa_return_ns = return_ns_shr
  if return_ns_shs > return_ns_shr
    let outa_return_ns = return_ns_shs
  end
  print kickback_ratio_pct outa_return_ns
else
  echo "kickback: the operating point is not the one assumed, so no figure is printed"
end
.endc
.end
