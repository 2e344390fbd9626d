# input up to 3.04 V: just past the 0.5 V overdrive limit with the ss_cold switch threshold read 0.5 V high
name = "sample_hold_5msps"
kit = "ihp-sg13g2"

[conditions]
vdd = "3.3 V"
temp_min = "-40 degC"
temp_max = "125 degC"
load = "1 pF"
clock = "5 MHz"
vin_min = "0.85 V"
vin_max = "3.04 V"
vcm = "1.65 V"
ibias = "10 uA"
tone = "2.421875 MHz"   # fft input, 31 cycles in 64 samples

# BINDING ROWS
[rows.dc_gain]
min = "66 dB"

[rows.phase_margin]
min = "60 deg"

[rows.settling]
max = "60 ns"

[rows.sfdr]
min = "60 dB"

[rows.wakeup]
max = "1000 ns"

[rows.active_current]
max = "800 uA"

[rows.terminal_voltage]
max = "3.3 V"

# STRETCH ROWS
[rows.powerdown_current]
max = "100 nA"
temp = "27 degC"
stretch = true

[rows.psrr]
min = "40 dB"
frequency = "1 MHz"
stretch = true

[rows.sampled_noise]
max = "250 uV"
stretch = true

[rows.offset]
min = "-10 mV"
max = "10 mV"
samples = 40
statistic = "3sigma"
stretch = true

[rows.area]
max = "40000 um2"
stretch = true
