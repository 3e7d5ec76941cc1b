binary_steer model fit: divider core alone with forced control voltage and tails
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

.param vc=0 itail=5u

vdd vdd 0 {vdd}
vref ref 0 $REF
vcasc vcc 0 $VCC
vctl ref tap dc {vc}
itaila taila 0 dc $IREF
itailb tailb 0 dc {itail}

* the ota input pair's drains and sources are tied low, so its gates only load la and lb
xcore vdd 0 ref tap taila tailb vcc la lb 0 0 0 0 steer_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$SWEEPS
.endc
.end
