* Clock receiver
.subckt clock_receiver pad ref clk clkb code3 code2 code1 code0 vdd vss bias

* quarter-scale replica of the data amplifier
xinput pad ref corr_p corr_n s1_p s1_n vdd vss bias input_stage scale=0.25
xla1 s1_p s1_n s2_p s2_n vdd vss bias la_stage size=1 scale=0.25
xla2 s2_p s2_n s3_p s3_n vdd vss bias la_stage size=2 scale=0.25
xla3 s3_p s3_n s4_p s4_n vdd vss bias la_stage size=3 scale=0.25

* phase delay and conversion to full swing
xdelay s4_p s4_n d_p d_n code3 code2 code1 code0 vdd vss bias delay_line
xconvert d_p d_n ck ckb trim_p trim_n vdd vss bias cml_to_cmos
xbuffer ck ckb clk clkb vdd vss clock_buffer

* duty loops, always enabled and never cleared
* The first nulls the clocks' difference at the input stage, the second their mean against half
* the supply at the converter's common threshold.
xsense clk clkb avg_p avg_n mean half vdd vss duty_sense
xintegrator avg_p avg_n corr_p corr_n vdd vss vdd vss bias integrator_cell
xtrim_integrator half mean trim_p trim_n vdd vss vdd vss bias integrator_cell

* wires between blocks
Cw_s1_p s1_p vss {1f*wire_scale*cap_scale}
Cw_s1_n s1_n vss {1f*wire_scale*cap_scale}
Cw_s2_p s2_p vss {1f*wire_scale*cap_scale}
Cw_s2_n s2_n vss {1f*wire_scale*cap_scale}
Cw_s3_p s3_p vss {1f*wire_scale*cap_scale}
Cw_s3_n s3_n vss {1f*wire_scale*cap_scale}
Cw_s4_p s4_p vss {1f*wire_scale*cap_scale}
Cw_s4_n s4_n vss {1f*wire_scale*cap_scale}
Cw_d_p d_p vss {1f*wire_scale*cap_scale}
Cw_d_n d_n vss {1f*wire_scale*cap_scale}
Cw_ck ck vss {1f*wire_scale*cap_scale}
Cw_ckb ckb vss {1f*wire_scale*cap_scale}
Cw_avg_p avg_p vss {1f*wire_scale*cap_scale}
Cw_avg_n avg_n vss {1f*wire_scale*cap_scale}
Cw_corr_p corr_p vss {1f*wire_scale*cap_scale}
Cw_corr_n corr_n vss {1f*wire_scale*cap_scale}
Cw_mean mean vss {1f*wire_scale*cap_scale}
Cw_half half vss {1f*wire_scale*cap_scale}
Cw_trim_p trim_p vss {1f*wire_scale*cap_scale}
Cw_trim_n trim_n vss {1f*wire_scale*cap_scale}
.ends clock_receiver
