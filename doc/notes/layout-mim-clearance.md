# Metal3 too close to the MIM capacitors

The first DRC run failed capm.2b_a and capm.11 (metal3 within 1.2 um of a bottom plate and
1.34 um of a capacitor) and met3.3d, at every capacitor. Each top plate leaves on a metal4 tab
whose via stack carries a metal3 pad, and that pad sat 0.35 um under its own plate.

The tab region under the plates is now 1.9 um deep, which puts every pad more than 1.2 um
from the plates. The same run failed m3.2 and m4.2 where a capacitor's tab stack stood on the
column next to a link's landing. Tab columns are now kept two columns clear of every link
column in the row.
