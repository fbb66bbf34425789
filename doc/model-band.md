# 2f0 power and quadrature error over 9 to 11 GHz (model)

Every figure here comes from the model, on block runs of the extracted core at each corner (`make model-records`, which ran `signoff sim signoff/enkdoubler20.toml model --corner tt,slow_cold,fast_hot --out build/records/corner -j 3`). The quad's conversion is taken at 10 GHz and held, and the RF current's phase follows the AC run from the large-signal phase of the model bench's own top transient at 10 GHz. Where the sign-off run (`signoff run signoff/enkdoubler20.toml`, in `build/signoff/enkdoubler20`) has a band point, its figures (transistors, extracted core) stand beside the model's.

## tt

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 1.16 | 5.2 | 18.2 |  |  |
| 9.1 | 1.15 | 4.5 | 17.6 |  |  |
| 9.2 | 1.12 | 3.9 | 16.9 |  |  |
| 9.3 | 1.07 | 3.2 | 16.3 |  |  |
| 9.4 | 1.00 | 2.6 | 15.6 |  |  |
| 9.5 | 0.91 | 2.0 | 15.0 | 1.06 | 3.4 |
| 9.6 | 0.80 | 1.4 | 14.4 |  |  |
| 9.7 | 0.68 | 0.8 | 13.8 |  |  |
| 9.8 | 0.54 | 0.2 | 13.2 |  |  |
| 9.9 | 0.38 | 0.4 | 12.6 |  |  |
| 10.0 | 0.21 | 1.0 | 12.0 | 0.71 | 1.0 |
| 10.1 | 0.03 | 1.6 | 11.5 |  |  |
| 10.2 | -0.16 | 2.2 | 10.9 |  |  |
| 10.3 | -0.36 | 2.7 | 10.3 |  |  |
| 10.4 | -0.57 | 3.3 | 9.8 |  |  |
| 10.5 | -0.79 | 3.8 | 9.2 | 0.03 | 5.2 |
| 10.6 | -1.01 | 4.3 | 8.7 |  |  |
| 10.7 | -1.24 | 4.9 | 8.2 |  |  |
| 10.8 | -1.47 | 5.4 | 7.7 |  |  |
| 10.9 | -1.70 | 5.9 | 7.2 |  |  |
| 11.0 | -1.94 | 6.4 | 6.7 |  |  |

Over 9 to 11 GHz the model gives 2f0 from -1.94 to 1.16 dBm (3.10 dB) and a quadrature error of at most 6.4 deg. The top transient at 10 GHz reads 0.71 dBm and 1.0 deg.

## slow_cold

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | 2.62 | 2.4 | 14.9 |  |  |
| 9.1 | 2.58 | 3.0 | 14.3 |  |  |
| 9.2 | 2.51 | 3.6 | 13.6 |  |  |
| 9.3 | 2.42 | 4.2 | 13.0 |  |  |
| 9.4 | 2.30 | 4.8 | 12.5 |  |  |
| 9.5 | 2.17 | 5.4 | 11.9 | 2.10 | 3.7 |
| 9.6 | 2.01 | 6.0 | 11.3 |  |  |
| 9.7 | 1.84 | 6.5 | 10.7 |  |  |
| 9.8 | 1.66 | 7.1 | 10.2 |  |  |
| 9.9 | 1.45 | 7.7 | 9.6 |  |  |
| 10.0 | 1.24 | 8.2 | 9.1 | 1.58 | 8.2 |
| 10.1 | 1.02 | 8.7 | 8.6 |  |  |
| 10.2 | 0.78 | 9.2 | 8.0 |  |  |
| 10.3 | 0.54 | 9.8 | 7.5 |  |  |
| 10.4 | 0.30 | 10.3 | 7.0 |  |  |
| 10.5 | 0.04 | 10.8 | 6.5 | 0.80 | 12.4 |
| 10.6 | -0.21 | 11.3 | 6.0 |  |  |
| 10.7 | -0.47 | 11.7 | 5.5 |  |  |
| 10.8 | -0.73 | 12.2 | 5.1 |  |  |
| 10.9 | -0.99 | 12.7 | 4.6 |  |  |
| 11.0 | -1.25 | 13.2 | 4.1 |  |  |

Over 9 to 11 GHz the model gives 2f0 from -1.25 to 2.62 dBm (3.87 dB) and a quadrature error of at most 13.2 deg. The top transient at 10 GHz reads 1.58 dBm and 8.2 deg.

## fast_hot

| Input (GHz) | 2f0, model (dBm) | Quadrature error, model (deg) | Error at rest, AC (deg) | 2f0, transistors (dBm) | Quadrature error, transistors (deg) |
|---|---|---|---|---|---|
| 9.0 | -0.97 | 12.9 | 22.3 |  |  |
| 9.1 | -0.96 | 12.2 | 21.6 |  |  |
| 9.2 | -0.97 | 11.5 | 20.9 |  |  |
| 9.3 | -1.00 | 10.8 | 20.2 |  |  |
| 9.4 | -1.04 | 10.1 | 19.5 |  |  |
| 9.5 | -1.10 | 9.4 | 18.8 | -1.26 | 10.5 |
| 9.6 | -1.18 | 8.7 | 18.1 |  |  |
| 9.7 | -1.27 | 8.1 | 17.5 |  |  |
| 9.8 | -1.38 | 7.4 | 16.8 |  |  |
| 9.9 | -1.50 | 6.8 | 16.2 |  |  |
| 10.0 | -1.63 | 6.1 | 15.5 | -1.54 | 6.1 |
| 10.1 | -1.78 | 5.5 | 14.9 |  |  |
| 10.2 | -1.94 | 4.9 | 14.3 |  |  |
| 10.3 | -2.11 | 4.3 | 13.6 |  |  |
| 10.4 | -2.28 | 3.7 | 13.0 |  |  |
| 10.5 | -2.47 | 3.1 | 12.4 | -2.12 | 2.0 |
| 10.6 | -2.66 | 2.5 | 11.8 |  |  |
| 10.7 | -2.85 | 1.9 | 11.3 |  |  |
| 10.8 | -3.06 | 1.3 | 10.7 |  |  |
| 10.9 | -3.26 | 0.7 | 10.1 |  |  |
| 11.0 | -3.47 | 0.2 | 9.5 |  |  |

Over 9 to 11 GHz the model gives 2f0 from -3.47 to -0.96 dBm (2.51 dB) and a quadrature error of at most 12.9 deg. The top transient at 10 GHz reads -1.54 dBm and 6.1 deg.
