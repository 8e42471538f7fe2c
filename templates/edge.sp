* {arc} {edge}: event {event} at the grid's slew, the grid's load on every output
set slew_count = 0
foreach s {slews}
  set load_count = 0
  foreach c {loads}
    let ramp = $s * {ramp_per_index}
    let settle = {settle_base} + {settle_per_farad} * $c * {cap_unit}
    let tpre = {phases_end} + settle
    let tend = tpre + ramp
    let t1 = tend + {response} + settle
    let tl = t1 + {quiet_extra} + {quiet_per_farad} * $c * {cap_unit}
    let trest = tpre + {window_scale} * (tl - tpre) + 20e-12
    let tstop = trest + {quiet_hold}
    let tmax = {tmax_base} + {tmax_per_farad} * $c * {cap_unit}
    let tmax = (tmax lt {tmax_max}) * tmax + (tmax ge {tmax_max}) * {tmax_max}
    let cload = $c * {cap_unit}
    {output_loads}
    {alters}
    tran 1e-12 $&tstop 0 $&tmax
    meas tran qpre find v({out}) at=$&tpre
{states}
    meas tran tin when v({event_net})={vin} {event_dir}=1 td=$&tpre
{crossings}
    let te = tend
{settled}
    meas tran irest avg i(vvpwr) from=$&trest to=$&tstop
    let busy = abs(i(vvpwr) - irest) gt {quiet_band}
    let tq = vecmax(time * busy)
    let te = (tq gt te) * tq + (tq le te) * te
    let tw = tpre + {window_scale} * (te - tpre)
    meas tran qvdd integ i(vvpwr) from=$&tpre to=$&tw
{window_levels}
    meas tran vq1 find v({out}) at=$&t1
    echo "POINT cell={cell} arc={arc} edge={edge} slew=$s load=$c tpre=$&tpre t1=$&t1 qpre=$&qpre {state_fields} tin=$&tin {crossing_fields} qvdd=$&qvdd te=$&te tw=$&tw tq=$&tq tl=$&tl irest=$&irest vq1=$&vq1 {output_fields}"
{plot}
    destroy all
    let next = $load_count + 1
    set load_count = $&next
  end
  let next = $slew_count + 1
  set slew_count = $&next
end
