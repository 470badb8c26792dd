# Short divider segments cannot keep the unit leg

The divider's first drawing built every res_xhigh_po segment from legs of half a schematic unit (5.25 um drawn, which Magic extracts as 5.45 um once each bend's share is added). A long segment lands within 0.1% of its schematic length that way, but a two-leg segment has only one bend: xrt1 extracts as 10.71 um against 10.9 um, and xrtop, whose 0.92 units round up to two legs, as 10.71 um against 10.028 um. LVS asks for 1%, so the cell fails on both, and KLayout also finds one urpm.2 spacing error where the two resistor arrays meet.

The redrawn divider keeps one leg (0.35 by 4.9 um) everywhere and sets each segment's pitch from its schematic length, since Magic adds the gap between two legs at every bend. Every segment then extracts within 0.03% of the schematic (xrt1 10.9 um, xrtop 10.03 um, xrbot 899.26 um), so fb at code 0 is 0.825006 of the rail against 0.825000 and pgsense over fb 1.104019 against 1.104000. The price is that part of each segment's length lies in its bends, which differ from segment to segment, so the units no longer match as drawn legs alone would. DRC and LVS pass against the schematic without its wire estimates, checked with a scratch configuration, and the trim row reads 0.2433% at tt on the extracted divider (0.2517% on the schematic). The divider's configuration and schematic change wait for a CI run.
