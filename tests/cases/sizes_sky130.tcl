dict set sizes kit sky130
dict set sizes vdd 1.8
dict set sizes vcmx 0.31
dict set sizes ibias 2.5e-06
dict set sizes load_cap 2.44574e-12
dict set sizes summing_cap 3e-13
dict set sizes hold_summing_cap 1.7e-13
dict set sizes output_wiring 8.2e-13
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
dict set sizes opamp bias_in     {w 8.0 l 0.15 nf 2}
dict set sizes opamp bias_diode  {w 0.96 l 2.0 nf 1}
dict set sizes opamp bias_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbp_sink    {w 0.96 l 2.0 nf 1}
dict set sizes opamp vbp_diode   {w 3.64 l 2.0 nf 1}
dict set sizes opamp vbp_off     {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbnc_source {w 10.68 l 2.0 nf 3}
dict set sizes opamp vbnc_diode  {w 0.42 l 2.0 nf 1}
dict set sizes opamp vbnc_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbnc_cap    {w 8.0 l 3.0 nf 2}
dict set sizes opamp ready_up    {w 7.28 l 2.0 nf 2}
dict set sizes opamp ready_down  {w 0.96 l 2.0 nf 1}
dict set sizes opamp ready_off   {w 1.0 l 0.15 nf 1}
dict set sizes opamp ready_cap   {w 4.0 l 3.0 nf 1}
dict set sizes opamp null_source {w 1.82 l 2.0 nf 1}
dict set sizes opamp null_diode  {w 0.42 l 0.15 nf 1}
dict set sizes opamp null_level  {w 0.48 l 0.5 nf 1}
dict set sizes opamp null_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp vbpc_sink   {w 0.96 l 2.0 nf 1}
dict set sizes opamp vbpc_diode  {w 1.13 l 2.0 nf 1}
dict set sizes opamp vbpc_off    {w 1.0 l 0.15 nf 1}
dict set sizes opamp top_diode   {w 18.2 l 2.0 nf 5}
dict set sizes opamp top_sink    {w 0.96 l 2.0 nf 1}
dict set sizes opamp cmfb        {w 3.835 l 2.0 nf 1}
dict set sizes opamp top_off     {w 1.0 l 0.15 nf 1}
dict set sizes opamp ctl_off     {w 1.0 l 0.15 nf 1}
dict set sizes opamp ctl_preset  {w 1.0 l 0.15 nf 1}
dict set sizes opamp tail        {w 16.35 l 2.0 nf 5}
dict set sizes opamp input       {w 31.68 l 1.0 nf 8}
dict set sizes opamp sink        {w 4.31 l 2.0 nf 2}
dict set sizes opamp ncas        {w 2.155 l 0.5 nf 1}
dict set sizes opamp top         {w 8.175 l 2.0 nf 3}
dict set sizes opamp pcas        {w 16.4 l 0.5 nf 5}
dict set sizes opamp driver      {w 16.0 l 0.5 nf 4}
dict set sizes opamp load        {w 60.8 l 2.0 nf 16}
dict set sizes opamp cut         {w 35.685 l 0.15 nf 9}
dict set sizes opamp null        {w 9.0 l 0.15 nf 3}
dict set sizes opamp o1_off      {w 1.0 l 0.15 nf 1}
dict set sizes opamp clamp       {w 1.0 l 0.15 nf 1}
dict set sizes opamp hold_n      {w 1.0 l 0.15 nf 1}
dict set sizes opamp hold_p      {w 2.0 l 0.15 nf 1}
dict set sizes opamp out_n       {w 1.0 l 0.15 nf 1}
dict set sizes opamp out_p       {w 2.0 l 0.15 nf 1}
dict set sizes opamp vcm_n       {w 1.0 l 0.15 nf 1}
dict set sizes opamp vcm_p       {w 2.0 l 0.15 nf 1}
dict set sizes opamp ctl_switch  {w 1.0 l 0.15 nf 1}
dict set sizes opamp ctl_switch_p {w 2.0 l 0.15 nf 1}
dict set sizes opamp ref_switch  {w 1.0 l 0.15 nf 1}
dict set sizes opamp comp        {w 15.5 l 15.5}
dict set sizes opamp sense       {w 6.925 l 6.925}
dict set sizes opamp refresh     {w 3.39 l 3.39}
dict set sizes cap_array unit        {w 4.94 l 4.94}
dict set sizes cap_array pitch       {x 7.15 y 6.54}
dict set sizes cap_array edges       {left 3.30 right 3.30 bottom 1.40 top 1.40}
dict set sizes cap_array pattern     {ddddddddddddddddddddddddd dnpNPnpNPnpNPnpNPnpNnpPdd dnPNpnpnPNpnPNpnPNpnPNpnd dpNPnpNPnpNPnpNPnpdnpNPnd dpnPNpnPNpnpnPNpnPNpnPNpd dNPnpdNPnpNPnpnpNPnpNPnpd dPNpndPNpnPpPNnNpnPNpnPNd dnpNPnpNPnpNdPpnPNpnPNpnd dNPnpNPnpNnPNpPnpNPdnpNPd dpnPNpnPNpnpnPNpnPNdpnPNd dpNPnpNPnpNPnpnpNPnpNPnpd dnPNpndpnPNpnPNpnPNpnPNpd dnpNPnpNPnpNPnpNPnpnpNPnd ddPpnNpnPNpnPNpnPNpnPNpnd ddddddddddddddddddddddddd}
dict set sizes plain_switch main        {w 11.0 l 0.15 nf 4}
dict set sizes plain_switch preset      {w 1.0 l 0.15 nf 1}
dict set sizes keeper keep        {w 1.0 l 0.15 nf 1}
dict set sizes logic nand_n      {w 2.0 l 0.15 nf 1}
dict set sizes logic nand_p      {w 2.0 l 0.15 nf 1}
dict set sizes logic inv_n       {w 1.0 l 0.15 nf 1}
dict set sizes logic inv_p       {w 2.0 l 0.15 nf 1}
dict set sizes logic drive_n     {w 4.0 l 0.15 nf 2}
dict set sizes logic drive_p     {w 8.0 l 0.15 nf 2}
dict set sizes logic pass_n      {w 0.42 l 0.15 nf 1}
dict set sizes logic pass_p      {w 0.42 l 0.15 nf 1}
dict set sizes logic read_n      {w 2.0 l 0.15 nf 1}
dict set sizes logic read_p      {w 4.0 l 0.15 nf 1}
dict set sizes logic clear       {w 1.0 l 0.15 nf 1}
dict set sizes logic nor_n       {w 1.0 l 0.15 nf 1}
dict set sizes logic nor_p       {w 2.0 l 0.15 nf 1}
dict set sizes logic buffer_n    {w 2.0 l 0.15 nf 1}
dict set sizes logic buffer_p    {w 4.0 l 0.15 nf 1}
dict set sizes logic run_n       {w 2.0 l 0.15 nf 1}
dict set sizes logic run_p       {w 4.0 l 0.15 nf 1}
dict set sizes stage s3          {boot}
