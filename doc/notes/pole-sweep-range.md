# Pole bench sweep range

With the emitter inductors at a quarter of their value (the planted model slip), the RF stage's 90 deg point moves to 15.7 GHz at slow_cold and 17.5 GHz at fast_hot, and above 16 GHz at tt. The pole bench swept 4 to 16 GHz, so at tt and fast_hot its post-processor stopped with no crossing and pole_q had no value there. The sweep now runs to 28 GHz at the same 0.3 GHz steps. Our own figures do not move (Q of 0.443 to 0.512 over the three corners), and with the slip in place the bench reads Q of 0.68 to 0.73, so pole_q fails on its value at tt and fast_hot.

Runs: pole bench at tt, slow_cold and fast_hot on the project and on a copy with the slip applied, extracted core.
