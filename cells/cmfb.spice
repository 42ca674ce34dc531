* Common-mode feedback amplifier of towchop
.subckt cmfb vdd vss outp outn vcmo vbp vcmfb

* tails
XMTA ta vbp vdd vdd sg13_hv_pmos w=4u l=2u          $ 4 uA, 0.8 of the reference
XMTB tb vbp vdd vdd sg13_hv_pmos w=4u l=2u

* difference-difference pairs
XMA1 vcmfb outp ta ta sg13_hv_pmos w=4u l=2u        $ senses outp against vcmo; gm/ID 7 keeps it linear over 160 mV of swing a side
XMA2 dump vcmo ta ta sg13_hv_pmos w=4u l=2u
XMB1 vcmfb outn tb tb sg13_hv_pmos w=4u l=2u        $ senses outn against vcmo
XMB2 dump vcmo tb tb sg13_hv_pmos w=4u l=2u

* mirror master and dump
XMM vcmfb vcmfb vss vss sg13_hv_nmos w=8.5u l=8u    $ 4 uA; the steered loads' 10u over 8.5u leaves stage1 balanced at zero input error
XMD dump dump vss vss sg13_hv_nmos w=8.5u l=8u      $ same as XMM, so both pairs see equal drains
.ends cmfb
