* snowline-pix ac coupling: Cac into din, baseline divider shared with the trim as dtop

.subckt acc vdd vss sfo din dtop

* coupling capacitor, bottom plate on the driven side
xcac din sfo cap_cmim w=25.8u l=25.8u

* baseline divider, half of vdd from eight 333 kohm units (0.45 uA)
xrd1 vdd d1 vss rppd w=0.5u l=655u
xrd2 d1 d2 vss rppd w=0.5u l=655u
xrd3 d2 d3 vss rppd w=0.5u l=655u
xrd4 d3 dtop vss rppd w=0.5u l=655u
xrd5 dtop d5 vss rppd w=0.5u l=655u
xrd6 d5 d6 vss rppd w=0.5u l=655u
xrd7 d6 d7 vss rppd w=0.5u l=655u
xrd8 d7 vss vss rppd w=0.5u l=655u

* Split decoupling, about equal to each rail once the resistor substrate capacitance is
* counted, so dtop follows a supply ramp at once instead of after a few microseconds. About
* 0.3 pF in all: din and dref both ride on dtop, so its own disturbances are common to both,
* and a larger capacitor (1.5 pF) made din take 11 us to settle after the amplifier started.
xcdp vdd dtop cap_cmim w=11u l=11u
xcdn dtop vss cap_cmim w=9.5u l=9.5u

* Feed to din, about 87 kohm. With Cac and the disc gate it sets a 0.1 us high-pass, shorter
* than the feedback's small-signal decay (about 0.3 us), so the coupling shapes the pulse.
* Four pieces spread the resistor's substrate capacitance along the line.
xrf1 dtop f1 vss rppd w=0.5u l=43u
xrf2 f1 f2 vss rppd w=0.5u l=43u
xrf3 f2 f3 vss rppd w=0.5u l=43u
xrf4 f3 din vss rppd w=0.5u l=43u

* wire estimates
cwdtop dtop vss 3f
cwdin din vss 1f

.ends acc
