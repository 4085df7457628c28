# Bench decks: slips met while writing them

The first two were met while writing benches/blocks/node_cap.sp, the third in
benches/blocks/noise_contrib.sp; none touched a circuit.

| symptom | cause | fix |
|---|---|---|
| `vector l is not available or has zero length` and no figure | `if $o = $k` inside `foreach ... 1 l 3` compares the loop values as vectors, and `l` is no vector | no comparison: every other node is grounded in a loop, then the node under test is freed again |
| `cap_ratio_err_pct = 50` at every corner, whatever the banks | `set c{$k}{$rname} = $&c{$k}_{$rname}_pf` did not store the number (the `$&` form with braces inside the name), so each ratio read 1/1 | `let cv = c{$k}_{$rname}_pf` first, then `set c{$k}{$rname} = "$&cv"`; the row now reads 0.13-0.52%, which the printed capacitances confirm |
| noise_contrib's own total read 405 uVrms at ss_hot, high range, where bench noise read 322 | the first deck integrated ngspice's summary to the nominal corner (19.2 MHz); at ss_hot the filter's corner is 14.6 MHz, and above it the input-referred density rises steeply | the deck measures each range's corner first (ac, meas) and integrates to it; now 319 against 322 uVrms (ss_hot) |
