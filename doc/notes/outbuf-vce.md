# Output buffer Vce when cold

Lowering the tank centre to keep the quad's Vce down raised the output followers' Vce, since their emitters follow the tank. At 3.465 V and -40 C the top bench read 1.67 V on OUTN's follower, over the 1.6 V limit. The follower's peak Vce is the collector drop subtracted from VCC, less the emitter's lowest point, so it grows with Vbe when cold and with the common-mode 2f0 on one side.

The collector drop was raised from 0.45 V to 0.6 V (one 38 ohm rppd for both followers, decoupled). The largest Vce is now 1.52 V on that follower at 3.465 V and -40 C.

Run: top bench with the vce_max row's extra points, typical process, schematic.
