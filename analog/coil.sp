* ------------------------------------------------------------------------------
* coil.sp    Pi model of the 0.5 nH tank coil
* ------------------------------------------------------------------------------

* vss is a third pin besides p and n, because the substrate branches must
* return somewhere.
.subckt coil p n vss

* series branch
Lser    p  mid  0.5n
Rser    mid n   1.11

* substrate, each end
Coxp    p  subp 40f
Rsubp   subp vss 300
Coxn    n  subn 40f
Rsubn   subn vss 300

.ends coil
