* Shared VCLAMP bench: banding of a full-scale read through the array's clamp reference
.include $ROOT/spice/readout_channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/fixture_block.inc

* Column line: reset level, then a full-scale step at the transfer edge
.param vreset = 1.0
.param dcol = 0.25
.param col_step = 3.0u

* Sequence, cycle 0 at 0.1 us
.param g4 = 1
.param en_rise = 0.1u
.param clamp_fall = 2.1u
.param shr_rise = 2.15u
.param shr_fall = 2.95u
.param shs_rise = 3.05u
.param shs_fall = 5.0u

* The other columns of the array
* The fixture's clamp resistor rcl stands for the shared impedance Z. The
* source below draws (N - 1) times this column's VCLAMP current through it, so
* that Z carries N columns that read the same light. vcl delivers the column's
* current plus the copy, so the copy is (N - 1) / N of what vcl delivers.
.param columns = 1000
.csparam columns = {columns}
bcolumns VCLAMP 0 i = {(columns - 1) / columns} * -i(vcl)

.control
set num_threads=1
save v(COL) v(HOLD_R) v(HOLD_S) v(VCLAMP) i(vcl)

* Each tran starts a new plot, so values that cross runs are kept in variables
set ok = 1

* Read at both gains, for each Z
foreach gain 4 1
  if $gain = 4
    alterparam g4 = 1
    alterparam dcol = 0.25
    set full_scale = 1.0
  else
    alterparam g4 = 0
    alterparam dcol = 0.5
    set full_scale = 0.5
  end
  set z_prev = 0
  set error_prev = 0
  set z_limit = -1

  * Z of 1 uohm is the reference read
  foreach z 1e-6 1e-3 3e-3 10e-3 30e-3 100e-3
    alterparam rclamp = $z
    reset
    tran 2n 5.1u
    meas tran col_reset find v(COL) at=2.95u
    meas tran col_signal find v(COL) at=5.0u
    meas tran hold_r find v(HOLD_R) at=5.1u
    meas tran hold_s find v(HOLD_S) at=5.1u
    meas tran vclamp_reset find v(VCLAMP) at=2.95u
    meas tran vclamp_signal find v(VCLAMP) at=5.0u
    meas tran supply_signal find i(vcl) at=5.0u
    let cds = hold_r - hold_s
    if $z < 1e-5
      set cds_reference = $&cds
      let cds_reference_mv_g$gain = cds * 1e3
      let swing_mv_g$gain = (col_reset - col_signal) * 1e3
      let column_ua_g$gain = -supply_signal / columns * 1e6
      print cds_reference_mv_g$gain swing_mv_g$gain column_ua_g$gain

      * Check that the reference is a full-scale read
      if abs(cds / $full_scale - 1) > 0.05
        echo "vclamp_array: the gain-$gain reference read is not at full scale"
        set ok = 0
      end
    else
      let error_pct = 100 * abs(cds - $cds_reference) / $full_scale
      let vclamp_drop_mv = (vclamp_reset - vclamp_signal) * 1e3
      echo "gain $gain, Z = $z ohm:"
      print vclamp_drop_mv error_pct

      * Keep the errors at 10 and 100 mohm for the record
      if $z = 10e-3
        let error_10m_pct_g$gain = error_pct
        print error_10m_pct_g$gain
      end
      if $z = 100e-3
        let error_100m_pct_g$gain = error_pct
        print error_100m_pct_g$gain
      end

      * Interpolate the Z that gives 0.1 % of full scale
      if $z_limit < 0
        if error_pct >= 0.1
          let z_limit = $z_prev + (0.1 - $error_prev) * ($z - $z_prev) / (error_pct - $error_prev)
          set z_limit = $&z_limit
        end
      end
      set z_prev = $z
      set error_prev = $&error_pct
    end
  end

  * Largest shared Z for 0.1 % banding of a bright row
  if $z_limit < 0
    echo "vclamp_array: the gain-$gain banding stays under 0.1 % up to 100 mohm"
    if $gain = 4
      set ok = 0
    end
  else
    if $ok = 1
      let z_limit_mohm_g$gain = $z_limit * 1e3
      print z_limit_mohm_g$gain
    end
  end
end

if $ok = 0
  echo "vclamp_array: the operating point is not the one assumed, so no Z figure is printed"
end
.endc
.end
