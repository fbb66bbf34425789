# Trim DAC tap row inside the thick oxide

The DAC draws one ThickGateOx region over all of its devices, with the outer substrate tap rails left outside it. The tap row above the cascodes first ran from 2.0 um to 116.5 um, 0.2 um inside the oxide's edges, and DRC reported TGO.a (0.27 um of oxide over Activ) at both ends. The oxide's edge can't simply move out, because the outer rails need 0.27 um of space from it. The row was shortened to 2.3 to 116.2 um, which leaves 0.5 um of oxide past each end.

Run: drc of the scratch trim DAC configuration.
