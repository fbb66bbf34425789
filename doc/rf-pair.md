# RF pair mismatch factor

Made by `make rf-pair` (`python3 benches/rf_pair.py`), on the extracted core with the schematic bias, level shifter and buffer, with no mismatch draw. It gives the factor d of the model record's RF-pair term: the f0 that an area difference between the RF pair's sides leaks, LO-referred, along the trim axis (real part) and across it (imaginary part), per volt of the difference's static equivalent.

Each side has 30 units. One run adds an npn13G2 of Nx = 0.6 (2% of the side) in parallel with the P side at the top level, the other the same on the N side, both at code 16. Their static equivalent is Vos = V_T ln 1.02. The kit's card scales Is and the junction capacitances with Nx (the substrate capacitance as Nx^0.8), close to the area draw of its mismatch models. Two runs at codes 16 and 24 give the trim axis: the change of the output's f0 phasor over the change of the DC of V(LOP, LON). Every run is the top bench's 4 ns transient at 10 GHz and 0 dBm, f0 over the measured window.

Commands:

- `signoff sim build/rf-pair/rf_pair.toml rfpair_base --corner tt,slow_cold,fast_hot --samples 0 --out build/rf-pair/codes -j 2 --at code3=0,1`
- `signoff sim build/rf-pair/rf_pair.toml rfpair_p rfpair_n --corner tt,slow_cold,fast_hot --samples 0 --out build/rf-pair/steps -j 2`

| Corner | Vos (mV) | abs f0(P) - f0(N) (mV) | abs axis (V/V) | d along | d across |
|---|---|---|---|---|---|
| tt | 0.512 | 0.4225 | 0.6159 | -0.43 | +0.51 |
| slow_cold | 0.398 | 0.3433 | 0.6425 | -0.59 | +0.31 |
| fast_hot | 0.679 | 0.3909 | 0.5774 | -0.37 | +0.34 |
