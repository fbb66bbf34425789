# Quad in saturation at typical

The model bench's probes showed the quad's collectors dipping close to their emitters at tt. Over the last 20 cycles of the top transient the quad's Vce runs from 0.27 to 1.01 V, and its base-collector junction is forward biased by up to 0.6 V at the trough of the 2f0 swing (0.3 V a side on the tank). At fast_hot the quad's largest Vce is only 0.73 V, so it sits deeper still.

We raised the tank centre by 0.43 V (R_CM from 2.7 to 1.2 um long) on a scratch copy. The quad then stays above 0.69 V at tt, but 2f0 rose by 0.1 dB at every corner and the quadrature error did not move (5.1, 12.3 and 10.4 deg at tt, slow_cold and fast_hot). The largest Vce at slow_cold rose from 1.54 to 1.64 V, over the vce_max row. A 1.8 um R_CM gave the same 2f0 and quadrature figures. The saturation costs almost nothing, and the headroom it would take is the followers' and the quad's at 3.465 V and -40 C, so R_CM stays at 2.7 um.

Runs: model bench at tt with probes on the tank and quad pins, band bench at the three corners on copies with R_CM at 1.2 and 1.8 um, extracted core.
