# GDS layer/datatype numbers of the sky130 kit, as nodelint reads them.
# (drawing layers, label/pin purposes, boundary).  Passed to the geometry
# checks by nodelint/nodelint; no check file holds a layer number.
namespace eval nlayers {
    variable map {
        diff      {65 20}   tap       {65 44}   poly      {66 20}   licon     {66 44}
        li1       {67 20}   mcon      {67 44}   met1      {68 20}   via       {68 44}
        met2      {69 20}   via2      {69 44}   met3      {70 20}   via3      {70 44}
        met4      {71 20}   via4      {71 44}   met5      {72 20}
        nwell     {64 20}   nsdm      {93 44}   psdm      {94 20}
        hvtp      {78 44}   npc       {95 20}   stdc      {81 4}    diode     {81 23}
        li1_lbl   {67 5}    met1_lbl  {68 5}    met2_lbl  {69 5}    met3_lbl  {70 5}
        met4_lbl  {71 5}    met5_lbl  {72 5}
        nwell_lbl {64 5}    pwell_lbl {64 59}
        li1_pin   {67 16}   met1_pin  {68 16}   nwell_pin {64 16}  pwell_pin {122 16}
        met2_pin  {69 16}   met3_pin  {70 16}   met4_pin  {71 16}  met5_pin  {72 16}
        prbnd     {235 4}   prbnd_hd  {236 0}
    }
    # LEF layer name -> layout layer whose shapes a LEF PORT/OBS rect must equal
    variable lef {li1 li1 met1 met1 met2 met2 met3 met3 met4 met4 met5 met5 nwell nwell pwell pwell_pin}
}
