# ---------------------------------------------------------------------------
# load_missing.tcl: loads an absent layout without a guard
# ---------------------------------------------------------------------------

# Magic reports the file on stderr, makes an empty cell and exits with 0.
load $env(ALCURVE_EXT)/absent.mag
extract path $env(ALCURVE_EXT)
extract all
ext2spice -p $env(ALCURVE_EXT) -o $env(ALCURVE_NETLIST)
quit -noprompt
