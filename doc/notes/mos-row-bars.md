# Gate and source bars of the tail rows did not meet

Each row of tail sinks holds a P and an N device with a 4 um gap between them, and a Metal1 bar across the gap joins their gates (and, for the sinks, their sources to VEE). The gap bars first ended exactly at the device edges, while the devices' own bars stop at the outermost poly finger or source strip, 0.07 to 0.34 um inside. LVS reported that ports NBT and NBC each lacked two gates, and the 48 MOS fingers did not merge into four devices. The gap bars now reach 0.5 um into each device's bar.

Run: `signoff extract` on a scratch configuration of the core without the DAC.
