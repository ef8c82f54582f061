* expect: trips on the codes of tests/cases/spec/codes_130.toml with widths of 15 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en trip0=130 trip1=140 trip2=150
.ends tsd_monitor
