binary_steer model wake-up after PD falls at 1 us, one instance per code or sample
.include $SIGNOFF_HEADER
.include $ROOT/benches/fixture.spice

.model steer_model binary_steer $PARAMETERS

vdd vdd 0 {vdd}
vload vload 0 {vdd}

vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd_source pd_pin 1k

$INSTANCES

.control
set num_threads=1
tran 10n 41u
echo "sample code ready settle0 settle1 settle2 settle3 band0 band1 band2 band3 peak0 peak1 peak2 peak3" > wake.dat
$MEASURES
.endc
.end
