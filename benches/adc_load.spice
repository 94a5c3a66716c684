* next-stage ADC input: 1 pF sampled against 0.25 VDD while sample is high, cleared to vss in phi1
.subckt adc_load out sample clear ref vss
xcap top out cap_cmim w=25.8u l=25.8u m=1
xtrack top sample ref vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xclear top clear vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends adc_load
