* leakage, run {state} ({phases}): supply currents at rest, no output load
    {zero_loads}
    {alters}
    option gmin={gmin}
    tran 1e-12 {tstop} 0 {tmax}
    option gmin={session_gmin}
    meas tran ivpwr avg i(vvpwr) from={from} to={to}
    meas tran ivpb avg i(vvpb) from={from} to={to}
    {levels}
    echo "LEAKAGE cell={cell} state={state} ivpwr=$&ivpwr ivpb=$&ivpb {level_fields}"
    destroy all
