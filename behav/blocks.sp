* ======================================================================================================================
* blocks.sp  Behavioural models of the loop's blocks
* ======================================================================================================================
* A design aid, never the IP. B-sources, a lossless line as an ideal delay and plain R and C are used here,
* which spice/ forbids.

* sg(x, vd): 0..1 logic value of voltage x on a vd supply, switching at vd/2 over about 2 % of vd
.func sg(x, vd) {0.5*(1+tanh(50*(x/vd-0.5)))}

* ---------------------------------------------------------------------------------------------
* pfd: tri-state phase-frequency detector, two D flip-flops with D = 1 and an AND reset delayed
* by treset. Each flip-flop is a master-slave pair of level latches, so it is edge-triggered
* with no narrow pulses to step over: the master arms (goes to 1) while CLK is low, the slave
* copies the master while CLK is high, and reset clears both (reset dominant).
* A latch node follows its target through tlat (RC), and while it holds, the target is a steep
* sigmoid of the node itself, which restores the rails (a regenerative hold).
* Parameters: treset = reset delay (200 ps, the architecture's 150-250 ps window), tlat = latch
* time constant (5 ps: much faster than the 25-30 ps REF/FB edges, so the edge sets the timing).
* ---------------------------------------------------------------------------------------------
.subckt pfd REF FB UP UPB DN DNB VDD VSS params: treset=200p tlat=5p
* UP flip-flop, clocked by REF
Bmu mut VSS V = v(VDD,VSS)*(1-sg(v(rst,VSS),v(VDD,VSS)))*((1-sg(v(REF,VSS),v(VDD,VSS))) + sg(v(REF,VSS),v(VDD,VSS))*sg(v(mu,VSS),v(VDD,VSS)))
Rmu mut mu 1k
Cmu mu VSS {tlat/1k}
Bqu qut VSS V = v(VDD,VSS)*(1-sg(v(rst,VSS),v(VDD,VSS)))*(sg(v(REF,VSS),v(VDD,VSS))*sg(v(mu,VSS),v(VDD,VSS)) + (1-sg(v(REF,VSS),v(VDD,VSS)))*sg(v(qu,VSS),v(VDD,VSS)))
Rqu qut qu 1k
Cqu qu VSS {tlat/1k}
* DN flip-flop, clocked by FB
Bmd mdt VSS V = v(VDD,VSS)*(1-sg(v(rst,VSS),v(VDD,VSS)))*((1-sg(v(FB,VSS),v(VDD,VSS))) + sg(v(FB,VSS),v(VDD,VSS))*sg(v(md,VSS),v(VDD,VSS)))
Rmd mdt md 1k
Cmd md VSS {tlat/1k}
Bqd qdt VSS V = v(VDD,VSS)*(1-sg(v(rst,VSS),v(VDD,VSS)))*(sg(v(FB,VSS),v(VDD,VSS))*sg(v(md,VSS),v(VDD,VSS)) + (1-sg(v(FB,VSS),v(VDD,VSS)))*sg(v(qd,VSS),v(VDD,VSS)))
Rqd qdt qd 1k
Cqd qd VSS {tlat/1k}
* AND of the two outputs, delayed by treset on a matched lossless line (an ideal delay)
Band anda VSS V = v(VDD,VSS)*sg(v(qu,VSS),v(VDD,VSS))*sg(v(qd,VSS),v(VDD,VSS))
Tdel anda VSS rst VSS Z0=50 TD={treset}
Rterm rst VSS 50
* outputs: ideal buffers of the slave nodes and their complements
Bup UP VSS V = v(qu,VSS)
Bupb UPB VSS V = v(VDD,VSS)-v(qu,VSS)
Bdn DN VSS V = v(qd,VSS)
Bdnb DNB VSS V = v(VDD,VSS)-v(qd,VSS)
.ends pfd

* ---------------------------------------------------------------------------------------------
* cp: ideal switched charge pump (port subset UP DN VCP of the architecture's cp).
* Sources icp into VCP while UP is high and sinks icp while DN is high; equal currents, no
* compliance limit, no leakage. The switch follows the PFD's smooth output, so a finite edge
* weights UP and DN alike. The logic swing is taken from vdd (parameter, 1.2 V at tt).
* ---------------------------------------------------------------------------------------------
.subckt cp UP DN VCP params: icp=150u vdd=1.2
Bpump 0 VCP I = {icp}*(min(max(v(UP)/{vdd},0),1) - min(max(v(DN)/{vdd},0),1))
.ends cp

* ---------------------------------------------------------------------------------------------
* lf: third-order passive loop filter, same ports as the architecture's lf.
* R1-C1 series from VCP to VSS (zero fz = 1/(2 pi R1 C1)), C2 shunt at VCP (C1/C2 >= 30),
* R3-C3 pole to VTUNE (>= 10 fc). First cut: R1 = 9 kohm, C1 = 70 pF, C2 = 2.3 pF,
* R3 = 20 kohm, C3 = 0.53 pF (pole 15 MHz). vpre presets every capacitor (with .tran uic).
* ---------------------------------------------------------------------------------------------
.subckt lf VCP VTUNE VSS params: r1=9k c1=70p c2=2.3p r3=20k c3=0.53p vpre=0.6
R1 VCP nz {r1}
C1 nz VSS {c1} ic={vpre}
C2 VCP VSS {c2} ic={vpre}
R3 VCP VTUNE {r3}
C3 VTUNE VSS {c3} ic={vpre}
.ends lf

* ---------------------------------------------------------------------------------------------
* vcodiv: the VCO and the divide-by-N as one phase accumulator.
* f_vco = f0 + kvco (VTUNE - vmid). The feedback phase in cycles is
*     theta_fb(t) = fref (t - t0) + x(t),   dx/dt = f_vco/n - fref,
* so x (node X, 1 V = one REF cycle) holds only the small excess phase and no precision is lost
* over thousands of cycles. x > 0: FB early by x/fref. FB rises where theta_fb crosses an
* integer: vdd/2 (1 + tanh(ksharp sin(2 pi theta_fb))); ksharp = 100 gives a 10-90 % edge of
* about 28 ps at 125 MHz. x0 presets the phase (with .tran uic): FB late by 1 ns <=> x0 = -0.125.
* ---------------------------------------------------------------------------------------------
.subckt vcodiv VTUNE FB X VDD VSS params: f0=3.865g kvco=200meg vmid=0.6 n=31 fref=125meg
+ t0=2n x0=0 ksharp=100
Bx VSS X I = ({f0} + {kvco}*(v(VTUNE,VSS)-{vmid}))/{n} - {fref}
Cx X VSS 1 ic={x0}
Bfb FB VSS V = 0.5*v(VDD,VSS)*(1+tanh({ksharp}*sin(2*pi*({fref}*(time-{t0}) + v(X,VSS)))))
.ends vcodiv
