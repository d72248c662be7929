# detector_bank: triggers moved with VAUX through drain-induced barrier lowering

With the reference and the input stack hung straight from the PMOS mirror, both drains followed VAUX, and the trigger rose by 13 to 16 mV between VAUX 1.1 V and 1.6 V at tt. The search runs at 1.3 V and the triggers are used from 1.1 V to 1.6 V, so that shift lands in the trimmed error. The input device's L did not help (L=1 and L=2 both moved about 3 mV per 0.5 V once the reference was fixed).

Both branches now have an nfet_01v8_lvt cascode whose gate is the detector input. The reference drain then sits near VIN divided by the slope factor and the input drain a little above the stack, neither depending on VAUX. The trigger now moves by at most 0.2 mV from 1.1 V to 1.6 V at tt, ss 0 C and ff 70 C. The cascodes load the input with gates only.
