# 2f0 power and quadrature error over 9 to 11 GHz (model)

Every figure here comes from the model, on block runs of the extracted core at each corner (`make model-records`, which ran `signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot --out build/records/corner -j 3`). The quad's conversion is taken at 10 GHz and held. The RF current's phase at the quad's pins follows the AC run from the large-signal phase of the model bench's own top transient at 10 GHz, and the quad switches later than its base voltage by the delay that the same transient's output DC term gives, held as a time. The quadrature error is the current's departure from quadrature with that switching, as the output DC term reads it. Where the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`) has a band point, its figures (transistors, extracted core, quadrature error from the band bench's output DC term) stand beside the model's.

## tt

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 0.94 | 5.4 | 13.5 |  |  |
| 9.1 | 1.08 | 4.9 | 13.1 |  |  |
| 9.2 | 1.21 | 4.5 | 12.7 |  |  |
| 9.3 | 1.33 | 4.1 | 12.3 |  |  |
| 9.4 | 1.44 | 3.7 | 11.9 |  |  |
| 9.5 | 1.53 | 3.3 | 11.5 | 1.22 | 3.5 |
| 9.6 | 1.61 | 2.9 | 11.2 |  |  |
| 9.7 | 1.67 | 2.5 | 10.8 |  |  |
| 9.8 | 1.71 | 2.1 | 10.4 |  |  |
| 9.9 | 1.72 | 1.7 | 10.1 |  |  |
| 10.0 | 1.71 | 1.3 | 9.7 | 1.37 | 1.3 |
| 10.1 | 1.68 | 1.0 | 9.4 |  |  |
| 10.2 | 1.61 | 0.6 | 9.1 |  |  |
| 10.3 | 1.52 | 0.3 | 8.8 |  |  |
| 10.4 | 1.40 | 0.0 | 8.5 |  |  |
| 10.5 | 1.25 | 0.4 | 8.2 | 1.06 | 0.9 |
| 10.6 | 1.08 | 0.7 | 7.9 |  |  |
| 10.7 | 0.88 | 1.0 | 7.6 |  |  |
| 10.8 | 0.66 | 1.3 | 7.3 |  |  |
| 10.9 | 0.41 | 1.6 | 7.0 |  |  |
| 11.0 | 0.15 | 1.9 | 6.7 |  |  |

Over 9 to 11 GHz the model gives 2f0 from 0.15 to 1.72 dBm (1.58 dB) and a quadrature error of at most 5.4 deg. The top transient at 10 GHz reads 1.37 dBm and 1.3 deg from its output DC term (3.9 deg at the quad's pins, so the quad switches 0.70 ps late).

## slow_cold

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 2.27 | 0.7 | 11.5 |  |  |
| 9.1 | 2.42 | 1.1 | 11.1 |  |  |
| 9.2 | 2.57 | 1.5 | 10.7 |  |  |
| 9.3 | 2.69 | 1.9 | 10.4 |  |  |
| 9.4 | 2.80 | 2.3 | 10.0 |  |  |
| 9.5 | 2.89 | 2.7 | 9.7 | 2.32 | 1.9 |
| 9.6 | 2.96 | 3.1 | 9.3 |  |  |
| 9.7 | 3.00 | 3.5 | 9.0 |  |  |
| 9.8 | 3.01 | 3.9 | 8.7 |  |  |
| 9.9 | 3.00 | 4.2 | 8.3 |  |  |
| 10.0 | 2.95 | 4.6 | 8.0 | 2.37 | 4.6 |
| 10.1 | 2.86 | 4.9 | 7.7 |  |  |
| 10.2 | 2.75 | 5.3 | 7.4 |  |  |
| 10.3 | 2.60 | 5.6 | 7.1 |  |  |
| 10.4 | 2.42 | 5.9 | 6.8 |  |  |
| 10.5 | 2.21 | 6.2 | 6.6 | 1.89 | 7.1 |
| 10.6 | 1.97 | 6.5 | 6.3 |  |  |
| 10.7 | 1.71 | 6.8 | 6.0 |  |  |
| 10.8 | 1.42 | 7.1 | 5.8 |  |  |
| 10.9 | 1.12 | 7.4 | 5.5 |  |  |
| 11.0 | 0.80 | 7.7 | 5.3 |  |  |

Over 9 to 11 GHz the model gives 2f0 from 0.80 to 3.01 dBm (2.21 dB) and a quadrature error of at most 7.7 deg. The top transient at 10 GHz reads 2.37 dBm and 4.6 deg from its output DC term (0.6 deg at the quad's pins, so the quad switches 1.11 ps late).

## fast_hot

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | -0.75 | 10.3 | 16.0 |  |  |
| 9.1 | -0.63 | 9.8 | 15.5 |  |  |
| 9.2 | -0.52 | 9.4 | 15.1 |  |  |
| 9.3 | -0.41 | 8.9 | 14.6 |  |  |
| 9.4 | -0.31 | 8.4 | 14.2 |  |  |
| 9.5 | -0.23 | 8.0 | 13.7 | -0.43 | 8.0 |
| 9.6 | -0.16 | 7.5 | 13.3 |  |  |
| 9.7 | -0.10 | 7.1 | 12.9 |  |  |
| 9.8 | -0.06 | 6.7 | 12.5 |  |  |
| 9.9 | -0.04 | 6.3 | 12.1 |  |  |
| 10.0 | -0.04 | 5.9 | 11.7 | -0.25 | 5.9 |
| 10.1 | -0.06 | 5.5 | 11.3 |  |  |
| 10.2 | -0.10 | 5.1 | 10.9 |  |  |
| 10.3 | -0.16 | 4.7 | 10.6 |  |  |
| 10.4 | -0.25 | 4.3 | 10.2 |  |  |
| 10.5 | -0.36 | 4.0 | 9.9 | -0.54 | 3.7 |
| 10.6 | -0.50 | 3.6 | 9.5 |  |  |
| 10.7 | -0.66 | 3.3 | 9.2 |  |  |
| 10.8 | -0.84 | 2.9 | 8.9 |  |  |
| 10.9 | -1.04 | 2.6 | 8.6 |  |  |
| 11.0 | -1.26 | 2.3 | 8.3 |  |  |

Over 9 to 11 GHz the model gives 2f0 from -1.26 to -0.04 dBm (1.22 dB) and a quadrature error of at most 10.3 deg. The top transient at 10 GHz reads -0.25 dBm and 5.9 deg from its output DC term (7.6 deg at the quad's pins, so the quad switches 0.49 ps late).
