* snowline-pix amplifier core: charge amplifier with its dc feedback

.subckt core vdd vss in sfo rst_n nb pb pf pt pcas ncas vfr vlk
xcsa vdd vss in out sfo in nb pf pcas ncas csa
xfbk vdd vss in sfo rst_n vfr vlk pb pt fbk
.ends core
