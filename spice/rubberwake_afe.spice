* rubberwake analog front end

.subckt rubberwake_afe vdda vssa lcp lcn ibias trim2 trim1 trim0 iemon det
xbias vdda vssa ibias lcn tail rect_bias servo_bias iref square_bias iout compare_bias bias_gen
xpair vdda vssa lcp lcn i1 i2 tail gm_pair
xrect vdda vssa i1 i2 rect_bias servo_bias rect_gp rect_gn rect_fd rectifier
xmirror vdda vssa i1 rect_gp i1 rect_gn rect_fd rect_fd iin iin2 rect_mirror
xsquare vdda vssa iin iin2 iref iout square_bias squarer
xfilter vdda vssa iout e iemon lp_filter
xcompare vdda vssa e trim2 trim1 trim0 det compare_bias comparator
.ends rubberwake_afe
