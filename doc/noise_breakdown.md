# Noise breakdown

The noise estimate of the noise testbench split by device group, at tt in imaging mode, run by `make noise-breakdown` on 2026-12-20 at commit cd66528. It is an estimate from .noise at the frozen hold and track states, integrated from 1 kHz to 10 GHz, on the schematics (the OTA not extracted, so that its devices keep their names), and it is not a CI gate. The hold state is referred to the input through the gain of 4, the track state through CF/CS over the measured feedback factor (0.1136).

Hold state, input-referred: 293 uV rms.

| Group | uV rms | Share of power | Flicker share of the group |
| --- | --- | --- | --- |
| stage 1 CM pairs | 245.3 | 69.9% | 46% |
| stage 1 NMOS inputs | 125.6 | 18.3% | 42% |
| stage 1 PMOS inputs | 79.2 | 7.3% | 4% |
| stage 2 | 41.2 | 2.0% | 15% |
| stage 2 CM pairs | 33.3 | 1.3% | 8% |
| stage 1 cascodes | 25.0 | 0.7% | 19% |
| CDAC switches | 15.0 | 0.3% | 0% |
| sampler switches | 12.5 | 0.2% | 0% |
| next stage | 8.9 | 0.1% | 0% |

Track state, input-referred: 198 uV rms.

| Group | uV rms | Share of power | Flicker share of the group |
| --- | --- | --- | --- |
| sampler switches | 171.3 | 75.2% | 0% |
| CDAC switches | 67.6 | 11.7% | 0% |
| input source resistors | 57.2 | 8.4% | 0% |
| OTA switches | 29.1 | 2.2% | 0% |
| stage 2 | 19.9 | 1.0% | 1% |
| stage 2 CM pairs | 19.7 | 1.0% | 1% |
| stage 1 cascodes | 9.2 | 0.2% | 1% |
| stage 1 CM pairs | 7.8 | 0.2% | 1% |
| stage 1 NMOS inputs | 6.7 | 0.1% | 1% |
| stage 1 PMOS inputs | 3.3 | 0.0% | 0% |
