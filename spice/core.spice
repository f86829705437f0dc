* core: the charge amplifier's OTA with its switched-capacitor CMFB, and the correlated double
* sampling that follows it. This is the block that is drawn common-centroid.
*
* Ports: VDD VSS INP INN OUTP OUTN IB VCMI VCMO HP HN PH1E PH1EB PHAZ PHAZB PH2 PH2B PH2S PH2SB
*   INP/INN  summing nodes (INN is MASS), OUTP/OUTN the OTA outputs (Cf sits outside, in
*   feedback), HP/HN the held CDS outputs at VCMO + signal, IB the OTA's 5 uA. PH1E/PH1EB
*   time the CMFB's refresh, PHAZ/PHAZB the CDS auto-zero, PH2S/PH2SB the sample-and-hold.
* Drawn by layout/core.tcl (make layout) and judged extracted by signoff/core.toml: this netlist
* carries no estimated wire loads (LVS refuses ideal elements); the extraction has the wiring.
.subckt core VDD VSS INP INN OUTP OUTN IB VCMI VCMO HP HN PH1E PH1EB PHAZ PHAZB PH2 PH2B
+ PH2S PH2SB
xota VDD VSS INP INN OUTP OUTN CMC IB VBP ota
xcmfb VDD VSS INP INN OUTP OUTN CMC VCMI VBP PH1E PH1EB PH2 PH2B cmfb
xcds VDD VSS OUTP OUTN HP HN VCMO PHAZ PHAZB PH2S PH2SB cds
.ends core
