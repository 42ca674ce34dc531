* Common-mode feedback amplifier of towchop
* vdd 3.0 to 3.6 V, 8 uA at tt. outp, outn at vdd/2 plus or minus 0.25 V; vcmfb 0.81 V ff_hot to 0.98 V ss_cold,
* the gate level of stage1's steered loads. pdh high pulls vcmfb to vss.
.subckt cmfb vdd vss outp outn vcmo vbp vcmfb pdh

* tails
XMTA ta vbp vdd vdd sg13_hv_pmos w=4u l=2u          $ 4 uA, 0.8 of the reference
XMTB tb vbp vdd vdd sg13_hv_pmos w=4u l=2u

* difference-difference pairs
XMA1 vcmfb outp ta ta sg13_hv_pmos w=4u l=2u ng=2        $ senses outp against vcmo; gm/ID 7 keeps it linear over 160 mV of swing a side
XMA2 dump vcmo ta ta sg13_hv_pmos w=4u l=2u ng=2
XMB1 vcmfb outn tb tb sg13_hv_pmos w=4u l=2u ng=2        $ senses outn against vcmo
XMB2 dump vcmo tb tb sg13_hv_pmos w=4u l=2u ng=2

* mirror master and dump
XMM vcmfb vcmfb vss vss sg13_hv_nmos w=7.4u l=8u ng=2    $ 4 uA; trimmed against the drawn loads so stage1 balances at zero input error
XMD dump dump vss vss sg13_hv_nmos w=7.4u l=8u ng=2    $ same as XMM, so both pairs see equal drains

* power-down
XPD vcmfb pdh vss vss sg13_hv_nmos w=0.5u l=0.6u      $ steered loads off; beside the 4 uA diode its leakage is lost
.ends cmfb
