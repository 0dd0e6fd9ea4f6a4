integrator_b zero, poles and gains

* SOURCE AND CHAIN
Vsp src_p 0 dc 0.85 ac 0.5
Vsn src_n 0 dc 0.85 ac -0.5
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Iiba vdd iba 10u
Iibb vdd ibb 10u
Rsp src_p inp 300
Rsn src_n inn 300
Xa inp inn ap an iba vdd 0 integrator_a
XCwap ap 0 cparasitic c=20f
XCwan an 0 cparasitic c=20f
Xb ap an bp bn ibb vdd 0 integrator_b
XClbp bp 0 cparasitic c=50f
XClbn bn 0 cparasitic c=50f

.control
optran 1 1 1 0 1n 0
op
ac dec 40 100k 2g
let hb = (v(bp)-v(bn))/(v(ap)-v(an))
let hb_re = real(hb)
let hb_im = imag(hb)
wrdata intb_response.txt hb_re hb_im

* FIT
* A least-squares fit of k(1 + s tz)(1 - s tf)/((1 + s t1)(1 + s t2)) to the complex response from 100 kHz
* to 300 MHz, weighted by 1/|H|. The differential half-circuit has two nodes, so this form is exact; tf is
* the feedthrough of the pair's Cgd, and leaving it out biases the two poles by several percent.
* The nutmeg language has no solver, so the fit is handed to python3.
shell python3 -c "import numpy as n;from scipy.optimize import least_squares as q;d=n.loadtxt('intb_response.txt');f=d[:,0];h=d[:,1]+1j*d[:,3];m=f<=3e8;f=f[m];h=h[m];s=2j*n.pi*f*1e-9;M=lambda p:p[0]*(1+s*p[1])*(1-s*p[4])/((1+s*p[2])*(1+s*p[3]));R=lambda p:n.concatenate([((M(p)-h)/abs(h)).real,((M(p)-h)/abs(h)).imag]);k,z,a,b,c=q(R,[abs(h[0]),13.2,2.15,1.15,0.01]).x;a,b=max(a,b),min(a,b);e=100*max(abs(M([k,z,a,b,c])-h)/abs(h));[print(x+chr(32)+'='+chr(32)+'%.4f'%y) for x,y in [('dc_gain',k),('zero_ns',z),('pole1_ns',a),('pole2_ns',b),('feedthrough_ns',c),('hf_gain',k*z/a),('fit_error_pct',e)]]"
.endc
.end
