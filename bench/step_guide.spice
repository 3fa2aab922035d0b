* Time-step guide for the whole-channel runs, which run at reltol=1e-3 (the sequencer's edges
* stop them at 1e-4). There a 2.5 ns step leaves a held level up to about 1.5 mV from a run at
* 0.5 ns throughout, which is 1 ns of ToT at 15 mA. A damped 80 MHz sine on a dummy capacitor
* from START holds the step near 0.5 ns for about 250 ns, while the pulse peaks and READ settles,
* and lets it grow back to the deck's maximum after about 500 ns. It connects to nothing else.
.subckt step_guide ref start=1u
Vguide guide ref sin(0 1 80meg {start} 8meg)
Cguide guide ref 100f
.ends step_guide
