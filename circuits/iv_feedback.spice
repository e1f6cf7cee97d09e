* transimpedance feedback, Rf in parallel with Cf

.subckt iv_feedback vss out inn

* Rf, 14 rhigh segments against the 12 of R, for G near 1 V/V
XR1 out r1 vss rhigh w=0.5u l=100u $ unit segment shared with the GM degeneration
XR2 r1 r2 vss rhigh w=0.5u l=100u
XR3 r2 r3 vss rhigh w=0.5u l=100u
XR4 r3 r4 vss rhigh w=0.5u l=100u
XR5 r4 r5 vss rhigh w=0.5u l=100u
XR6 r5 r6 vss rhigh w=0.5u l=100u
XR7 r6 r7 vss rhigh w=0.5u l=100u
XR8 r7 r8 vss rhigh w=0.5u l=100u
XR9 r8 r9 vss rhigh w=0.5u l=100u
XR10 r9 r10 vss rhigh w=0.5u l=100u
XR11 r10 r11 vss rhigh w=0.5u l=100u
XR12 r11 r12 vss rhigh w=0.5u l=100u
XR13 r12 r13 vss rhigh w=0.5u l=100u
XR14 r13 inn vss rhigh w=0.5u l=100u

* Cf, bottom plate on the driven side
XCf inn out cap_cmim w=10u l=10u $ cancels the Rf pole with the inn capacitance
.ends iv_feedback
