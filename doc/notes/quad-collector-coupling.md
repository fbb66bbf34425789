# f0 and 3f0 from one-sided coupling in the quad

The first extracted top run at tt read f0 at 27 dBc and 3f0 at 30 dBc, where the schematic reads 74 and 69 dBc. The extracted netlist was symmetric between the P and N sides, net for net, but not in the quad's own sense. The collector spines ran beside the LO and emitter spines of their own side only, so TKP coupled 3.3 fF to LOP and 0.07 fF to LON, and 6.0 fF to XPQ against 0.76 fF to XNQ. In a Gilbert quad each output sees both LO phases, and the devices' own Cbc feedthrough cancels there. A wire that couples one output to one LO phase only injects f0 into the tank, and the 2f0 common mode at X, mixed with the f0 difference, adds 3f0.

Removing every coupling capacitor on TKP and TKN from a copy of the extracted netlist brought f0 back to 69 dBc, which located the cause. The quad now puts its collector spines innermost with 3 um to the next spine, every quad track spans the whole row, the LO tracks also cross the far collector spine, and TKP and TKN change slots from one collector channel to the next. The sum that leaks, C(TKP,XPQ) - C(TKN,XPQ) - C(TKP,XNQ) + C(TKN,XNQ), fell from 3.6 fF to 0.43 fF, and the LO's from 0.51 fF to 0.10 fF. The extracted top bench now reads 55 to 57 dBc of f0 and 55 to 58 dBc of 3f0 over the corners.

Splitting C_T into two antiparallel halves, so that each tail carries one bottom plate, was tried first. It evened the tails' capacitance to the substrate (37 against 51 fF before, 46.8 against 46.7 fF after) but left f0 where it was. It stays, because it costs nothing and the tails carry the pair's 2f0 common mode.

Runs: `signoff extract signoff/core.toml core` with the coupling sums computed from build/extracted/core.spice; the top bench at tt on the extracted core, and ngspice on copies of its run deck with the TKP and TKN couplings or the node X couplings removed.
