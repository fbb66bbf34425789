# 2f0 power and quadrature error over 9 to 11 GHz (model)

Every figure here comes from the model, on block runs of the extracted core at each corner (`make model-records`, which ran `signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot --out build/records/corner -j 3`). The quad's conversion is taken at 10 GHz and held, and the RF current's phase follows the AC run from the large-signal phase of the model bench's own top transient at 10 GHz. Where the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`) has a band point, its figures (transistors, extracted core) stand beside the model's.

## tt

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 2.09 | 4.5 | 13.6 |  |  |
| 9.1 | 2.20 | 4.0 | 13.1 |  |  |
| 9.2 | 2.30 | 3.5 | 12.6 |  |  |
| 9.3 | 2.39 | 3.0 | 12.1 |  |  |
| 9.4 | 2.46 | 2.5 | 11.7 |  |  |
| 9.5 | 2.52 | 2.1 | 11.2 | 2.31 | 2.8 |
| 9.6 | 2.57 | 1.6 | 10.7 |  |  |
| 9.7 | 2.60 | 1.2 | 10.3 |  |  |
| 9.8 | 2.61 | 0.8 | 9.9 |  |  |
| 9.9 | 2.60 | 0.3 | 9.4 |  |  |
| 10.0 | 2.57 | 0.1 | 9.0 | 2.37 | 0.1 |
| 10.1 | 2.52 | 0.5 | 8.6 |  |  |
| 10.2 | 2.45 | 0.9 | 8.2 |  |  |
| 10.3 | 2.35 | 1.3 | 7.8 |  |  |
| 10.4 | 2.23 | 1.7 | 7.4 |  |  |
| 10.5 | 2.10 | 2.1 | 7.0 | 2.07 | 2.7 |
| 10.6 | 1.94 | 2.5 | 6.6 |  |  |
| 10.7 | 1.76 | 2.8 | 6.3 |  |  |
| 10.8 | 1.57 | 3.2 | 5.9 |  |  |
| 10.9 | 1.35 | 3.6 | 5.6 |  |  |
| 11.0 | 1.12 | 3.9 | 5.2 |  |  |

Over 9 to 11 GHz the model gives 2f0 from 1.12 to 2.61 dBm (1.48 dB) and a quadrature error of at most 4.5 deg. The top transient at 10 GHz reads 2.37 dBm and 0.1 deg.

## slow_cold

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 3.50 | 1.0 | 11.3 |  |  |
| 9.1 | 3.61 | 1.4 | 10.9 |  |  |
| 9.2 | 3.72 | 1.9 | 10.4 |  |  |
| 9.3 | 3.81 | 2.3 | 10.0 |  |  |
| 9.4 | 3.88 | 2.7 | 9.6 |  |  |
| 9.5 | 3.93 | 3.1 | 9.1 | 2.93 | 2.3 |
| 9.6 | 3.97 | 3.6 | 8.7 |  |  |
| 9.7 | 3.98 | 4.0 | 8.3 |  |  |
| 9.8 | 3.97 | 4.4 | 7.9 |  |  |
| 9.9 | 3.93 | 4.8 | 7.5 |  |  |
| 10.0 | 3.86 | 5.2 | 7.1 | 2.98 | 5.2 |
| 10.1 | 3.77 | 5.5 | 6.7 |  |  |
| 10.2 | 3.66 | 5.9 | 6.4 |  |  |
| 10.3 | 3.52 | 6.3 | 6.0 |  |  |
| 10.4 | 3.35 | 6.6 | 5.6 |  |  |
| 10.5 | 3.16 | 7.0 | 5.3 | 2.59 | 7.6 |
| 10.6 | 2.95 | 7.3 | 4.9 |  |  |
| 10.7 | 2.72 | 7.7 | 4.6 |  |  |
| 10.8 | 2.48 | 8.0 | 4.3 |  |  |
| 10.9 | 2.21 | 8.3 | 3.9 |  |  |
| 11.0 | 1.94 | 8.7 | 3.6 |  |  |

Over 9 to 11 GHz the model gives 2f0 from 1.94 to 3.98 dBm (2.04 dB) and a quadrature error of at most 8.7 deg. The top transient at 10 GHz reads 2.98 dBm and 5.2 deg.

## fast_hot

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 0.33 | 9.7 | 16.3 |  |  |
| 9.1 | 0.42 | 9.2 | 15.7 |  |  |
| 9.2 | 0.51 | 8.6 | 15.2 |  |  |
| 9.3 | 0.59 | 8.1 | 14.7 |  |  |
| 9.4 | 0.65 | 7.6 | 14.1 |  |  |
| 9.5 | 0.71 | 7.1 | 13.6 | 0.74 | 7.6 |
| 9.6 | 0.75 | 6.6 | 13.1 |  |  |
| 9.7 | 0.78 | 6.1 | 12.6 |  |  |
| 9.8 | 0.80 | 5.6 | 12.1 |  |  |
| 9.9 | 0.80 | 5.1 | 11.6 |  |  |
| 10.0 | 0.78 | 4.6 | 11.2 | 0.83 | 4.6 |
| 10.1 | 0.74 | 4.1 | 10.7 |  |  |
| 10.2 | 0.69 | 3.7 | 10.2 |  |  |
| 10.3 | 0.62 | 3.2 | 9.8 |  |  |
| 10.4 | 0.53 | 2.8 | 9.3 |  |  |
| 10.5 | 0.42 | 2.3 | 8.9 | 0.52 | 1.8 |
| 10.6 | 0.30 | 1.9 | 8.5 |  |  |
| 10.7 | 0.15 | 1.5 | 8.0 |  |  |
| 10.8 | -0.00 | 1.1 | 7.6 |  |  |
| 10.9 | -0.18 | 0.7 | 7.2 |  |  |
| 11.0 | -0.37 | 0.3 | 6.8 |  |  |

Over 9 to 11 GHz the model gives 2f0 from -0.37 to 0.80 dBm (1.17 dB) and a quadrature error of at most 9.7 deg. The top transient at 10 GHz reads 0.83 dBm and 4.6 deg.
