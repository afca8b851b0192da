#!/bin/sh
# writes build/xschem/devices/{nmos,pmos}_lv.sym from the kit's symbols, with
# as, ad, ps and pd passed to the model so that junction areas are never zero
set -e
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/sg13g2_pr
out=${1:-build/xschem/devices}
mkdir -p "$out"
for type in nmos pmos; do
  sed -e 's/format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"/format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"/' \
      -e 's/^ng=1$/ng=1\nas=0\nad=0\nps=0\npd=0/' \
      "$kit/sg13_lv_$type.sym" > "$out/${type}_lv.sym"
  grep -q 'as=@as' "$out/${type}_lv.sym" || { echo "junction_symbols: kit symbol $type changed" >&2; exit 1; }
done
