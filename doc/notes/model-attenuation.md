# Model codes two off at the ends of convert8

The first cut of benches/cdac_weights.sp drove both arrays from shared vrefp and vrefn nets, so its AC measurement moved the two top plates together. It gave an attenuation of 0.98597 at tt. With those weights the model converted convert8's eight inputs to 55 185 316 446 576 707 837 967, against 53 184 315 446 577 707 838 969 on the transistors, so agree_lsb was 2 against the row's 1. The model's fitted gain was 1.0178 codes per LSB and the transistors' 1.0223.

The cause was the drive, not the model. A conversion moves the plates by equal and opposite steps, and for a differential signal the source node of the preamp's input pair stays put, so each plate sees the pair's whole gate capacitance. A common-mode drive lets the source follow the gates, which hides most of that capacitance. The missing part was about 18 fF a side, 0.33 % of the 5.67 pF plate.

The fix gives each side its own reference sources and drives the P side at 0° and the N side at 180°, for the weights, the attenuation and the plate capacitance alike. The attenuation at tt became 0.98273 and the model's gain 1.0217. `signoff sim` of model_agree at each corner, from a scratch configuration that includes signoff/necsar.toml and the same bench entry, then gave agree_lsb of 0, 0 and 1 at ss_cold, tt and ff_hot (model and extracted comparator), with the codes at tt identical to the transistors'.
