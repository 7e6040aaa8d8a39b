* STATIC CODES IN PLACE OF THE SEARCH
* For detector sweeps, which need alterparam and reset: the static pins reach the drivers directly
* and the comparator controls stay low. A detector sweep raises az_theta or az_delta to short that
* multiplier's x-port, as the search does before each trim.
.param az_theta=0 az_delta=0
.subckt trim_logic clk rst_n cal_en cmp pc5 pc4 pc3 pc2 pc1 pc0 gc5 gc4 gc3 gc2 gc1 gc0
+ ph5 ph4 ph3 ph2 ph1 ph0 gn5 gn4 gn3 gn2 gn1 gn0 cp5 cp4 cp3 cp2 cp1 cp0 cg5 cg4 cg3 cg2 cg1 cg0
+ done sel az azth azdl strobe
rph5 pc5 ph5 50
rph4 pc4 ph4 50
rph3 pc3 ph3 50
rph2 pc2 ph2 50
rph1 pc1 ph1 50
rph0 pc0 ph0 50
rgn5 gc5 gn5 50
rgn4 gc4 gn4 50
rgn3 gc3 gn3 50
rgn2 gc2 gn2 50
rgn1 gc1 gn1 50
rgn0 gc0 gn0 50
vsel sel 0 0
vaz az 0 0
vazth azth 0 {vdd*az_theta}
vazdl azdl 0 {vdd*az_delta}
vstrobe strobe 0 0
vdone done 0 0
.ends trim_logic
