* ============================================================================
* pfd_model.spice : behavioural tri-state PFD with delayed reset
* ============================================================================

* Internal nets carry logic as 0 to 1 V against vss. Each flip-flop is a
* capacitor with a set current, a reset current and a weak regenerative
* keeper, so it holds its state between edges.
.subckt pfd_model ref fb en up upb dn dnb vdd vss

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------
Bref refl vss V = 0.5*(1 + tanh((v(ref, vss) - v(vdd, vss)/2)/0.03))
Bfb  fbl  vss V = 0.5*(1 + tanh((v(fb, vss)  - v(vdd, vss)/2)/0.03))
Ben  enl  vss V = 0.5*(1 + tanh((v(en, vss)  - v(vdd, vss)/2)/0.03))

* ----------------------------------------------------------------------------
* Rising-edge pulses
* ----------------------------------------------------------------------------
Rref refl refd 1k
Cref refd vss  100f
Rfb  fbl  fbd  1k
Cfb  fbd  vss  100f
Bset_up setu vss V = 0.5*(1 + tanh((v(refl) - v(refd) - 0.5)/0.05))
Bset_dn setd vss V = 0.5*(1 + tanh((v(fbl)  - v(fbd)  - 0.5)/0.05))

* ----------------------------------------------------------------------------
* Reset path
* ----------------------------------------------------------------------------
* 100 ps of reset delay keeps both outputs on long enough to avoid a dead zone.
Band both vss V = v(qu)*v(qd)
Rdel both bothd 1k
Cdel bothd vss  100f
Brst rst vss V = 1 - (1 - 0.5*(1 + tanh((v(bothd) - 0.5)/0.05)))*v(enl)

* ----------------------------------------------------------------------------
* Flip-flops
* ----------------------------------------------------------------------------
Cqu qu vss 10f
Cqd qd vss 10f
Bqu vss qu I = 1m*(v(setu)*(1 - v(rst))*(1 - v(qu)) - v(rst)*v(qu)) + 0.2m*(0.5*(1 + tanh((v(qu) - 0.5)/0.1)) - v(qu))
Bqd vss qd I = 1m*(v(setd)*(1 - v(rst))*(1 - v(qd)) - v(rst)*v(qd)) + 0.2m*(0.5*(1 + tanh((v(qd) - 0.5)/0.1)) - v(qd))

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
Bup  upi  vss V = v(vdd, vss)*v(qu)
Bupb upbi vss V = v(vdd, vss)*(1 - v(qu))
Bdn  dni  vss V = v(vdd, vss)*v(qd)
Bdnb dnbi vss V = v(vdd, vss)*(1 - v(qd))
Rup  upi  up  200
Rupb upbi upb 200
Rdn  dni  dn  200
Rdnb dnbi dnb 200
.ends pfd_model
