# Long narrow devices fail the ss model check

An nfet_01v8 or pfet_01v8 of W=0.42 and L=20 stops the ss corner with "Pclm is not positive" from the BSIM4 parameter check (bin 41 of the kit's models), while tt and ff run. We keep every device at L of 8 or less, and check new sizes at ss before using them.
