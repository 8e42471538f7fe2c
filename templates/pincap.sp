* pin capacitance of {pin}, state {state} ({phases}): charge over the swing, rise then fall
    {zero_loads}
    {alters}
    tran 1e-12 {tstop} 0 2e-12
    meas tran qrise integ i(v{net}) from={rise_from} to={rise_to}
    meas tran qfall integ i(v{net}) from={fall_from} to={fall_to}
    {outputs}
    echo "PINCAP cell={cell} pin={pin} state={state} qrise=$&qrise qfall=$&qfall {output_fields}"
    destroy all
