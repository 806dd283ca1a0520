dict set sizes kit sky130
dict set sizes vdd 1.8
dict set sizes boot_switch nand_n    {w 1.0 l 0.15 nf 1}
dict set sizes boot_switch nand_p    {w 1.0 l 0.15 nf 1}
dict set sizes boot_switch inv_n     {w 1.0 l 0.15 nf 1}
dict set sizes boot_switch inv_p     {w 2.0 l 0.15 nf 1}
dict set sizes boot_switch charge    {w 1.0 l 0.15 nf 1}
dict set sizes boot_switch bottom    {w 2.0 l 0.15 nf 1}
dict set sizes boot_switch connect   {w 2.0 l 0.15 nf 1}
dict set sizes boot_switch gate_up   {w 0.5 l 0.15 nf 1}
dict set sizes boot_switch gate_down {w 0.5 l 0.15 nf 1}
dict set sizes boot_switch gate_hold {w 0.5 l 0.15 nf 1}
dict set sizes boot_switch cascode   {w 1.0 l 0.15 nf 1}
dict set sizes boot_switch discharge {w 1.0 l 0.15 nf 1}
dict set sizes boot_switch follow    {w 2.0 l 0.15 nf 1}
dict set sizes boot_switch main      {w 8.0 l 0.15 nf 4}
dict set sizes boot_switch cap_boot  {w 14.0 l 14.0}
dict set sizes boot_switch cap_hold  {w 7.0 l 7.0}
