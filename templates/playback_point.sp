* {arc} {edge} at slew {slew} load {load}: make-up load {makeup} F{alone}
    let ramp = {slew} * {ramp_per_index}
    let settle = {settle_base} + {settle_per_farad} * {load} * {cap_unit}
    let tpre = {phases_end} + settle
    let tend = tpre + ramp
    let tmax = {tmax_base} + {tmax_per_farad} * {load} * {cap_unit}
    let tmax = (tmax lt {tmax_max}) * tmax + (tmax ge {tmax_max}) * {tmax_max}
    let torigin = tpre + {threshold_share} * ramp
    let tstop = torigin + {rail_end} + {tail}
{breakpoints}
    {makeup_loads}
    {alters}
    alter @vplay[pwl] = [ {pwl} ]
    tran 1e-12 $&tstop 0 $&tmax
    meas tran qpre find v({out}) at=$&tpre
    meas tran tin when v({event_net})={vin} {event_dir}=1 td=$&tpre
    meas tran tq when v({out})={vout} {direction}=1 td=$&tpre
    meas tran tx when v(tx_{out})={vout} {direction}=1 td=$&tpre
    meas tran tp when v(play)={vout} {direction}=1 td=$&tpre
    meas tran tpx when v(px)={vout} {direction}=1 td=$&tpre
    echo "PLAYBACK cell={cell} arc={arc} edge={edge} slew={slew} load={load} tpre=$&tpre qpre=$&qpre torigin=$&torigin tin=$&tin tq=$&tq tx=$&tx tp=$&tp tpx=$&tpx"
    destroy all
