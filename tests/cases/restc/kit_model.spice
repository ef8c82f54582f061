* Shape of the kit's resistor model file, written for the restc tests
* The body is behavioural; the heads are plain.

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.06}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/w} ;  body
+ rhead = {100}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}

rbody t1 t2 resbody r = {rbody0*(1+0.01*abs(v(t1,t2)))*
+ (1+0.001*v(sub,r1)) }


.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25

.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25

.ends sky130_fd_pr__res_xhigh_po
