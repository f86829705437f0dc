* core: the charge amplifier's OTA with its switched-capacitor CMFB, and the correlated double
* sampling that follows it. This is the block that is drawn common-centroid.
*
* Ports: VDD VSS INP INN OUTP OUTN IB VCMI VCMO HP HN PH1E PH1EB PH2 PH2B PH2S PH2SB
*   INP/INN  summing nodes (INN is MASS), OUTP/OUTN the OTA outputs (Cf sits outside, in
*   feedback), HP/HN the held CDS outputs at VCMO + signal, IB the OTA's 5 uA.
* Estimated wire loads (schematic only; removed once the core is drawn and extracted):
* 20 fF on each summing node and OTA output, 10 fF on CMC.
.subckt core VDD VSS INP INN OUTP OUTN IB VCMI VCMO HP HN PH1E PH1EB PH2 PH2B PH2S PH2SB
xota VDD VSS INP INN OUTP OUTN CMC IB ota
xcmfb VDD VSS INP INN OUTP OUTN CMC VCMI IB PH1E PH1EB PH2 PH2B cmfb
xcds VDD VSS OUTP OUTN HP HN VCMO PH1E PH1EB PH2S PH2SB cds
* estimated wire loads
CWINP INP VSS 20f
CWINN INN VSS 20f
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
CWCMC CMC VSS 10f
.ends core
