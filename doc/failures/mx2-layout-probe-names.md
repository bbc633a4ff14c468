# Drawn doubler: loop bench probes by built names

With the resized OTA drawn, `signoff sim signoff/olan_doubler.toml ota_loop --corner tt` on the extracted stage stopped with "no such function as ac6.v" and gave no figure. The extracted netlist is flat and names the OTA's nets xota_ap where the schematic has xota.ap. Signoff renames such names in the netlist lines of a deck, so the current into the mirror node and the nodesets reached the drawn nets. The analysis, however, built its vector names from each copy's suffix (xmx2_{$k}.xota.ap), and those are not renamed.

A first repair joined each pair of names by a 0 V source, and the same run failed with "instance v.xnames_p8.van is a shorted VSRC", because the renaming had made both ends one node. The bench now copies the CMFB sense and mirror nodes of every MX2 to nets of its own through unity VCVSs in the netlist, and the analysis reads those nets, which works with the drawn and the schematic stage.
