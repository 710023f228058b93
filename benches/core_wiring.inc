* wiring between the core's blocks, as capacitors on the core's inner nets
* seen from the bench; the core's own configuration simulates its extraction,
* which holds this wiring, and never includes this file
cwout1 xcore.out1 0 7.7f   ; core extraction less the leaves' own, scripts/core_wiring.py
cwvrep xcore.vrep 0 12f    ; core extraction less the leaves' own, scripts/core_wiring.py
cwgate xcore.gate 0 32f    ; core extraction less the leaves' own, scripts/core_wiring.py
cwfba xcore.fba 0 4.3f     ; core extraction less the leaves' own, scripts/core_wiring.py
cwfbd xcore.fbd 0 58f      ; core extraction less the leaves' own, scripts/core_wiring.py, its 38 fF to vout taken to ground
