* two-by-two binned FET in the kit's style, for the binning tests
.option scale=1.0u
.subckt test_nfet d g s b mult=1
+
.param l = 1 w = 1 nf = 1 nrd = {0.14/w}
+ swx_vth = {0.01*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ swx_nrds = {89.1*nf/w+443.5}

Mtest_nfet d g s b test_model l = {l} w = {w} nrd = {nrd}
* + comment between the device and its continuation
+ delvto = {swx_vth}

.model test_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
* a comment inside a card
+ rsh = {swx_nrds} vth0 = 0.51
.model test_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5 rsh = {swx_nrds} vth0 = 0.52
.model test_model.3 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 1E-6
+ wmax = 1E-4 version = 4.5 rsh = {swx_nrds} vth0 = 0.53
.model test_model.4 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 1E-6
+ wmax = 1E-4 version = 4.5 vth0 = {0.54 + 0.01/w}
.ends test_nfet
