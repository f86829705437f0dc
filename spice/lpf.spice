* lpf: passive first-order RC low-pass on each side of the output (IP -> OP, IN -> ON).
*
* Each side: R = 8 rppd segments of 0.5u x 265u (4240 squares, 1.10 Mohm at typ) and
* C = two cap_cmim of 40u x 40u (4.81 pF at typ) from the output to VSS. With the 2 pF
* external load on each output the corner is 1/(2*pi*1.10M*6.81p) = 21 kHz at typ; the
* rppd (+-10 %, +170 ppm/K) and cap_cmim (+-10 %) corners move it to about 18 kHz (slow)
* and 25 kHz (fast), inside 15-30 kHz. rppd is used for its tighter spread than rhigh.
* Thermal noise of R: sqrt(4kTR * 200 Hz) = 1.9 uV rms a side in the 0.1-200 Hz band.
* Bottom plates (MINUS) on VSS, top plates (PLUS) on the filtered outputs.

.subckt lpf VSS IP IN OP ON
* --- positive side ---
XRP1 IP RP1 VSS rppd w=0.5u l=265u b=0
XRP2 RP1 RP2 VSS rppd w=0.5u l=265u b=0
XRP3 RP2 RP3 VSS rppd w=0.5u l=265u b=0
XRP4 RP3 RP4 VSS rppd w=0.5u l=265u b=0
XRP5 RP4 RP5 VSS rppd w=0.5u l=265u b=0
XRP6 RP5 RP6 VSS rppd w=0.5u l=265u b=0
XRP7 RP6 RP7 VSS rppd w=0.5u l=265u b=0
XRP8 RP7 OP VSS rppd w=0.5u l=265u b=0
XCP1 OP VSS cap_cmim w=40u l=40u
XCP2 OP VSS cap_cmim w=40u l=40u
* --- negative side ---
XRN1 IN RN1 VSS rppd w=0.5u l=265u b=0
XRN2 RN1 RN2 VSS rppd w=0.5u l=265u b=0
XRN3 RN2 RN3 VSS rppd w=0.5u l=265u b=0
XRN4 RN3 RN4 VSS rppd w=0.5u l=265u b=0
XRN5 RN4 RN5 VSS rppd w=0.5u l=265u b=0
XRN6 RN5 RN6 VSS rppd w=0.5u l=265u b=0
XRN7 RN6 RN7 VSS rppd w=0.5u l=265u b=0
XRN8 RN7 ON VSS rppd w=0.5u l=265u b=0
XCN1 ON VSS cap_cmim w=40u l=40u
XCN2 ON VSS cap_cmim w=40u l=40u
.ends lpf
