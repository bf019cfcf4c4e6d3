* Lahmon mod_dc: whole modulator from a supply ramp, DC input vin_fs

.include benches/host.sp
.include benches/dc_run.sp
