# Fit: the clock path's edges after the marker

The fit's clock-path runs remove one source pulse after their last hold, so that each line's whole periods beyond its table can be read (doc/model.md, Fit). The first version paired the last crossing before the reference's gap with the last edge before the line's gap, and required the first edges after both gaps to keep the same delay within a tenth of a period. At typical (`signoff sim signoff/gait.toml model --corner typical` on commit 2795fb1, schematic) the fit stopped with "the marker's edges lie 422.3 and 401.4 ps after their crossings". The edges before the gap lay within 0.5 ps of the table, but after it the even line at code 11 came 22 ps early and recovered over four periods, and at code 127 the first edge came 31 ps early and the second was missing. This is the duty restore's recovery after the long low of the missing pulse, which the delay benches met too (delay-marker-first-edge).

The fit now counts from the last crossing before the reference's gap only the edges that lie at the table's delay plus whole periods, within a tenth of a period, up to the first one that is missing. Every edge it counts was launched before the missing pulse reached the line, so the recovery does not enter. The same run's waveforms gave 3 whole periods on both lines at every part, and the delay tables within 0.001 ps of a run without the marker.
