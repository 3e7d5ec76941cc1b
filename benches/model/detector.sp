binary_steer model fit: READY detector alone, replica compare ratio and window trips
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param copy=10u drop=0.389

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
ibias vdd irdy dc $IRDY
icopy icopy 0 dc {copy}
irep irep 0 dc 0

* la sits the pair A load drop below vdd, and vwindow sets la - lb
vla vdd la dc {drop}
vwindow la lb dc 0

$INSTANCE

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$SWEEPS
.endc
.end
