* lumped inductor models, loss from Q at one frequency

* single spiral
.subckt inductor a b l=1n q=10 f=10g
lcoil a mid {l}
rloss mid b {2*3.14159265*f*l/q}
.ends inductor

* symmetric centre-tapped spiral, dotted so that a differential current aids: each half is l,
* so a side sees l*(1+k) of differential and l*(1-k) of common-mode current; q is the
* differential mode's
.subckt inductor_ct a b ct l=0.5n k=0.5 q=10 f=21g
lhalfa a ma {l}
lhalfb mb b {l}
kab lhalfa lhalfb {k}
rlossa ma ct {2*3.14159265*f*l*(1+k)/q}
rlossb mb ct {2*3.14159265*f*l*(1+k)/q}
.ends inductor_ct
