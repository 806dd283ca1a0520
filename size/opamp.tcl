namespace eval size {
    # OP-AMP, PROVISIONAL
    variable opamp_fixed {
        off_n       {w 1.0 l 0.15 nf 1}
        off_p       {w 2.0 l 0.15 nf 1}
        on_n        {w 1.0 l 0.15 nf 1}
        on_p        {w 2.0 l 0.15 nf 1}
        bias_in     {w 2.0 l 0.15 nf 1}
        bias_diode  {w 4.0 l 2.0 nf 1}
        bias_off    {w 1.0 l 0.15 nf 1}
        vbp_sink    {w 4.0 l 2.0 nf 1}
        vbp_diode   {w 4.0 l 2.0 nf 1}
        vbp_off     {w 1.0 l 0.15 nf 1}
        vbnc_source {w 4.0 l 2.0 nf 1}
        vbnc_diode  {w 1.0 l 2.0 nf 1}
        vbnc_off    {w 1.0 l 0.15 nf 1}
        vbpc_sink   {w 4.0 l 2.0 nf 1}
        vbpc_diode  {w 1.0 l 2.0 nf 1}
        vbpc_off    {w 1.0 l 0.15 nf 1}
        top_diode   {w 6.0 l 2.0 nf 2}
        top_sink    {w 4.0 l 2.0 nf 1}
        cmfb        {w 2.0 l 2.0 nf 1}
        top_off     {w 1.0 l 0.15 nf 1}
        ctl_off     {w 1.0 l 0.15 nf 1}
        ctl_preset  {w 1.0 l 0.15 nf 1}
        tail        {w 8.0 l 2.0 nf 2}
        load_pass   {w 1.0 l 0.15 nf 1}
        load_off    {w 1.0 l 0.15 nf 1}
        input       {w 32.0 l 1.0 nf 8}
        sink        {w 8.0 l 2.0 nf 2}
        ncas        {w 4.0 l 0.5 nf 1}
        top         {w 4.0 l 2.0 nf 1}
        pcas        {w 4.0 l 0.5 nf 1}
        driver      {w 24.0 l 0.5 nf 6}
        load        {w 28.0 l 2.0 nf 7}
        null        {w 1.0 l 1.0 nf 1}
        clamp       {w 1.0 l 0.15 nf 1}
        hold_n      {w 1.0 l 0.15 nf 1}
        hold_p      {w 2.0 l 0.15 nf 1}
        out_n       {w 1.0 l 0.15 nf 1}
        out_p       {w 2.0 l 0.15 nf 1}
        vcm_n       {w 1.0 l 0.15 nf 1}
        vcm_p       {w 2.0 l 0.15 nf 1}
        ctl_switch  {w 1.0 l 0.15 nf 1}
        ref_switch  {w 1.0 l 0.15 nf 1}
        comp        {w 13.0 l 13.0}
        sense       {w 8.0 l 8.0}
        refresh     {w 4.0 l 4.0}
    }
}

proc size::opamp {spec kit} {
    variable opamp_fixed
    return $opamp_fixed
}
