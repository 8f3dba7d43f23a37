# Noise bench read 8 mV

The first noise bench printed 8080 uV for the reset noise of a 1 pF node, where kT/C is 64 uV. The deck took the
square root of `onoise_total`, but ngspice already gives that vector as an rms voltage. Integrating the printed
spectrum by hand gave 65.4 uV, and `onoise_total` read 65.3e-6.

The deck now scales `onoise_total` directly. Run: `signoff sim signoff/benlift.toml noise --corner tt`, 65.3 uV.
