# cartune_ring device sizes

# MOS sizes, by role in the ring
array set size {
    inv_n     {w=24u l=0.2u ng=6}
    inv_p     {w=24u l=0.13u ng=6}
    fine      {w=3u l=2u ng=1}
    unit      {w=1.5u l=2u ng=1}
    src       {w=250u l=1u ng=50}
    cas       {w=250u l=0.3u ng=50}
    pulldown  {w=10u l=0.13u ng=10}
    logic_n   {w=1u l=0.13u ng=1}
    logic_p   {w=2u l=0.13u ng=1}
    load_n    {w=1u l=0.13u ng=1}
    load_p    {w=2u l=0.13u ng=1}
}
set load_cap {w=5u l=5u}
set load_res {w=0.5u l=40u}

# Far plate divider, each side two segments in series
# The far plates carry no DC, so the divider can be weak: about 1 uA at 1.2 V.
set divider_res {w=0.5u l=100u series=2}
