# Drawn doubler: resistor heads left without contacts

After the axis short was mended, LVS of the drawn stage found 78 nets in the layout against 66 in the schematic, with every folded (snake) resistor of the OTA open at both heads. The kit's snake generator leaves the heads on local interconnect only, and the script adds the contacts to metal 1 where it finds no metal 1 on a head. Magic reports an empty selection as the unit box at the origin (0 0 1 1) and not as an empty list, so the search always seemed to succeed and no contact was drawn. The measuring step now treats that box as empty, and `signoff extract signoff/mx2.toml mx2` then found every head connected.
