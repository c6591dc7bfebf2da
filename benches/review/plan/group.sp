* bias group of the plan review: bias_vcs feeding sixteen cml_buf, three of them in a chain
.SUBCKT bias_group VCS VCC INL Y1 Y1N Y2 Y2N Y3 Y3N
XB VCS VBB VCC 0 bias_vcs
RVBB VBB 0 1meg
XBUF1 VCC INL Y1 Y1N VCS VBB VCC 0 cml_buf
XBUF2 Y1 Y1N Y2 Y2N VCS VBB VCC 0 cml_buf
XBUF3 Y2N Y2 Y3 Y3N VCS VBB VCC 0 cml_buf
XC4 VCC INL c4 c4n VCS VBB VCC 0 cml_buf
XC5 VCC INL c5 c5n VCS VBB VCC 0 cml_buf
XC6 VCC INL c6 c6n VCS VBB VCC 0 cml_buf
XC7 VCC INL c7 c7n VCS VBB VCC 0 cml_buf
XC8 VCC INL c8 c8n VCS VBB VCC 0 cml_buf
XC9 VCC INL c9 c9n VCS VBB VCC 0 cml_buf
XC10 VCC INL c10 c10n VCS VBB VCC 0 cml_buf
XC11 VCC INL c11 c11n VCS VBB VCC 0 cml_buf
XC12 VCC INL c12 c12n VCS VBB VCC 0 cml_buf
XC13 VCC INL c13 c13n VCS VBB VCC 0 cml_buf
XC14 VCC INL c14 c14n VCS VBB VCC 0 cml_buf
XC15 VCC INL c15 c15n VCS VBB VCC 0 cml_buf
XC16 VCC INL c16 c16n VCS VBB VCC 0 cml_buf
.ENDS
