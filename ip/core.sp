* snowline-pix amplifier core: charge amplifier with its dc feedback

* Cf's bottom plate (cfb) and the feedback's sense input (fbs) are ports of their own, so the
* loop bench can open both loops outside the drawn cell. The pixel joins cfb to in and fbs to sfo.
.subckt core vdd vss in cfb sfo fbs rst_n nb pb pf pt pcas ncas vfr vlk vhi vlo
xcsa vdd vss in out sfo cfb nb pf pcas ncas csa
xfbk vdd vss in fbs rst_n vfr vlk vhi vlo pb pt fbk
.ends core
