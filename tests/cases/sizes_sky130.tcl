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
dict set sizes opamp off_n       {w 1.0 l 0.15 nf 1}
dict set sizes opamp off_p       {w 2.0 l 0.15 nf 1}
dict set sizes opamp on_n        {w 1.0 l 0.15 nf 1}
dict set sizes opamp on_p        {w 2.0 l 0.15 nf 1}
dict set sizes opamp bias_in     {w 2.0 l 0.15 nf 1}
dict set sizes opamp bias_diode  {w 4.0 l 2.0 nf 1}
dict set sizes opamp bias_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbp_sink    {w 4.0 l 2.0 nf 1}
dict set sizes opamp vbp_diode   {w 4.0 l 2.0 nf 1}
dict set sizes opamp vbp_off     {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbnc_source {w 4.0 l 2.0 nf 1}
dict set sizes opamp vbnc_diode  {w 1.0 l 2.0 nf 1}
dict set sizes opamp vbnc_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbpc_sink   {w 4.0 l 2.0 nf 1}
dict set sizes opamp vbpc_diode  {w 1.0 l 2.0 nf 1}
dict set sizes opamp vbpc_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp top_diode   {w 6.0 l 2.0 nf 2}
dict set sizes opamp top_sink    {w 4.0 l 2.0 nf 1}
dict set sizes opamp cmfb        {w 2.0 l 2.0 nf 1}
dict set sizes opamp top_off     {w 1.0 l 0.15 nf 1}
dict set sizes opamp ctl_off     {w 1.0 l 0.15 nf 1}
dict set sizes opamp ctl_preset  {w 1.0 l 0.15 nf 1}
dict set sizes opamp tail        {w 8.0 l 2.0 nf 2}
dict set sizes opamp load_pass   {w 1.0 l 0.15 nf 1}
dict set sizes opamp load_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp input       {w 32.0 l 1.0 nf 8}
dict set sizes opamp sink        {w 8.0 l 2.0 nf 2}
dict set sizes opamp ncas        {w 4.0 l 0.5 nf 1}
dict set sizes opamp top         {w 4.0 l 2.0 nf 1}
dict set sizes opamp pcas        {w 4.0 l 0.5 nf 1}
dict set sizes opamp driver      {w 24.0 l 0.5 nf 6}
dict set sizes opamp load        {w 28.0 l 2.0 nf 7}
dict set sizes opamp null        {w 1.0 l 1.0 nf 1}
dict set sizes opamp clamp       {w 1.0 l 0.15 nf 1}
dict set sizes opamp hold_n      {w 1.0 l 0.15 nf 1}
dict set sizes opamp hold_p      {w 2.0 l 0.15 nf 1}
dict set sizes opamp out_n       {w 1.0 l 0.15 nf 1}
dict set sizes opamp out_p       {w 2.0 l 0.15 nf 1}
dict set sizes opamp vcm_n       {w 1.0 l 0.15 nf 1}
dict set sizes opamp vcm_p       {w 2.0 l 0.15 nf 1}
dict set sizes opamp ctl_switch  {w 1.0 l 0.15 nf 1}
dict set sizes opamp ref_switch  {w 1.0 l 0.15 nf 1}
dict set sizes opamp comp        {w 13.0 l 13.0}
dict set sizes opamp sense       {w 8.0 l 8.0}
dict set sizes opamp refresh     {w 4.0 l 4.0}
