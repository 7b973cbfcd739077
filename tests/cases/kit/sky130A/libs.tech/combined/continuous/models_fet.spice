* devices of the test kit

.subckt  test_nfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ swx_vth = {sw_vth0_test_nfet+sw_mm_vth0_test_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_test_nfet_mc}
Mtest_nfet  d g s b nmodel l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps}
+ delvto = {swx_vth*(0.5*4/l+1)}
.model nmodel.1 nmos
+ level = 54 delvto = 0.3
.ends test_nfet

.subckt  test_pfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtest_pfet  d g s b pmodel l = {l} w = {w}
+ delvto = {(sw_vth0_test_pfet+sw_vth0_test_pfet_mc)*(3/l+1)+sw_mm_vth0_test_pfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model pmodel.1 pmos
+ level = 54
.ends test_pfet

.subckt  test_plain  d g s b  mult=1
.param  l = 1 w = 1
Mtest_plain  d g s b pmodel l = {l} w = {w}
.model pmodel.2 pmos
+ level = 54
.ends test_plain

.subckt  test_foreign  d g s b  mult=1
.param  l = 1 w = 1
Mtest_foreign  d g s b pmodel l = {l} w = {w}
+ delvto = {unknown_knob*AGAUSS(0,1.0,1)}
.model pmodel.3 pmos
.ends test_foreign
