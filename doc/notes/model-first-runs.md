# First runs of the model bench

The first model read 2f0 at +6.06 dBm against +0.70 dBm from the transistors. The tank's test source sits across TKP and TKN, so 1 A from it is 2 A of differential current (I(TKP) - I(TKN)), while the quad's conversion was taken per unit of differential current. The tank impedance was twice what the quad sees. With both per unit of differential current the tanh of V_LO gives a conversion of 0.813, the quad run measures 0.829, and the model reads +0.22 dBm.

The trim axis first came from codes 15 and 17 a short while after each step on the running transient. Code 15 read 3.12+3.79j mV against 0.50+0.60j mV at code 16, because the step from 16 to 15 toggles every bit and the f0 output keeps a tail of some ns after it. That put k_LO at 10.7. The axis now comes from code 31 on a fresh run from power-up, and the held code likewise, which gives k_LO = 1.33 against the 1.5 of ideal switching, and an after-trim figure that agrees with the transistors within 2 dB (74.6 dBc model, 76.4 dBc transistors, code 13).

Runs: `signoff sim signoff/enkdoubler20.toml model --corner tt`, extracted core, before and after each change.
