# Preamp input capacitance and Miller effect

The first preamp had an input capacitance of 72 fF per side at tt, measured at 1 MHz with a balanced input. About 35 fF is the pair's intrinsic gate capacitance, and the pair is in moderate rather than deep weak inversion at W/L = 50 (gm/Id near 20 /V). Another 31 fF came from the 5.2 fF gate-drain overlap multiplied by 1 + A with a gain near 5. That alone would use most of the top-plate parasitic budget of 80 fF per side.

The pair area is fixed by the offset budget and W/L by the weak-inversion requirement, so we cancel the Miller share instead. Each input drives the gate of an nfet_01v8_lvt of W = 15 µm and L = 0.15 µm whose drain and source both sit on the opposite output. Its two overlaps give about 1.5 times the pair's gate-drain overlap, and that charge flows in antiphase. The devices stay off at every corner because the gate sits at most about 0.4 V above the outputs. The input capacitance is now 39 fF at tt, 42 fF at ss_cold and 39 fF at ff_hot.

With a large differential input the preamp saturates, the Miller term vanishes and the neutralization overlap adds capacitance, so the input capacitance of a saturated preamp is different. It has not been measured yet.
