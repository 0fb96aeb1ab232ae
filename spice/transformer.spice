* lumped transformer, two equal centre-tapped windings
* the series resistance sets q at fq and has no temperature coefficient, as the tank model is defined
* pi is written out because the sign-off tool runs ngspice in hsa mode, where it is undefined
.subckt transformer p1 n1 ct1 p2 n2 ct2 l=3n k=0.17 q=10 fq=4.5g

* primary
l1a p1 a1 {l/2}
r1a a1 ct1 {3.14159265358979*fq*l/q}
l1b ct1 b1 {l/2}
r1b b1 n1 {3.14159265358979*fq*l/q}

* secondary
l2a p2 a2 {l/2}
r2a a2 ct2 {3.14159265358979*fq*l/q}
l2b ct2 b2 {l/2}
r2b b2 n2 {3.14159265358979*fq*l/q}

* coupling
k1 l1a l2a {k}
k2 l1b l2b {k}
.ends transformer
