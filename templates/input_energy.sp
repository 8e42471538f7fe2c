* internal energy of {pin}, state {state} ({phases}): a rise, then a fall, at each slew; no output moves
foreach s {slews}
    let rise_ramp = $s * {rise_per_index}
    let fall_ramp = $s * {fall_per_index}
    let tr0 = {start}
    let tr1 = tr0 + rise_ramp
    let tf0 = tr1 + {settle}
    let tf1 = tf0 + fall_ramp
    let tf2 = tf1 + {settle}
    let tstop = tf2 + 20e-12
    {zero_loads}
    {alters}
    tran 1e-12 $&tstop 0 {tmax}
    meas tran qrise integ i(vvpwr) from=$&tr0 to=$&tf0
    meas tran qfall integ i(vvpwr) from=$&tf0 to=$&tf2
    let trr = tf0 - {quiet_hold}
    let trf = tf2 - {quiet_hold}
    meas tran irr avg i(vvpwr) from=$&trr to=$&tf0
    meas tran irf avg i(vvpwr) from=$&trf to=$&tf2
    let busy = (abs(i(vvpwr) - irr) gt {quiet_band}) * (time le tf0)
    let tqr = vecmax(time * busy)
    let busy = (abs(i(vvpwr) - irf) gt {quiet_band}) * (time le tf2)
    let tqf = vecmax(time * busy)
    {outputs}
    echo "INPUT cell={cell} pin={pin} state={state} slew=$s tr0=$&tr0 tf0=$&tf0 tf2=$&tf2 qrise=$&qrise qfall=$&qfall tqr=$&tqr irr=$&irr tqf=$&tqf irf=$&irf {output_fields}"
    destroy all
end
