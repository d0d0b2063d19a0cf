* ============================================================================
* coil.spice : pi model of the differential tank coil
* ============================================================================
* Ideal elements by design: the coil stays outside the drawn core, and only
* its inductance, its Q of 10 at 4 GHz and its substrate load reach the loop.

.subckt coil tp tn vss

* Series branch
Lcoil tp   mid  1.09n  $ 1.09 nH differential, centres the extracted bank with both tracking pairs in
Rcoil mid  tn   2.74   $ 2*pi*4 GHz*1.09 nH/10, Q = 10 at 4 GHz

* Shunt branches to substrate
Cshp  tp   subp 30f    $ oxide to substrate under each half
Rsubp subp vss  50     $ substrate spreading
Cshn  tn   subn 30f    $ oxide to substrate under each half
Rsubn subn vss  50     $ substrate spreading

.ends coil
