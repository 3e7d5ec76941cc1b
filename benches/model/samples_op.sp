binary_steer model instances at a list of codes, one instance per mismatch sample
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

.param code=16

.model steer_model binary_steer $PARAMETERS

vdd vdd 0 {vdd}
vload vload 0 {vdd}

vpd pd_source 0 0
rpd pd_source pd_pin 1k

$INSTANCES

.control
set num_threads=1
echo "code sample iref iout0 iout1 iout2 iout3" > samples.dat
foreach step $CODES
  alterparam code = $step
  reset
  op
$ECHOES
end
.endc
.end
