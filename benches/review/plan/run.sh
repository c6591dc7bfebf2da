#!/bin/sh
# Reruns the decks of the review of the plan changes (design review, P1 to P4).
# usage: benches/review/plan/run.sh RUNFOLDER [STUDY...]
# Every point runs in RUNFOLDER/STUDY/POINT with one ngspice thread; figures land in out.txt or log.txt, ngspice's notes in notes.txt.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
run=${1:?usage: run.sh RUNFOLDER [STUDY...]}
shift
studies=${*:-"grid grid2 ef ecl35 switching loop startup opsearch"}

mkdir -p "$run/cells"
cp "$root/cells/bias_vcs/bias_vcs.cdl" "$root/cells/cml_buf/cml_buf.cdl" "$here/probes.sp" "$here/group.sp" "$run/cells/"

grid18="typ,-40,3.135 typ,-40,3.3 typ,-40,3.465 typ,27,3.135 typ,27,3.3 typ,27,3.465 typ,125,3.135 typ,125,3.3 typ,125,3.465
wcs,-40,3.135 wcs,-40,3.3 wcs,-40,3.465 wcs,27,3.135 wcs,27,3.3 wcs,27,3.465 wcs,125,3.135 wcs,125,3.3 wcs,125,3.465"

points() {
  case $1 in
    grid|grid2) echo "$grid18" ;;
    ef) echo "typ,27,3.3 typ,125,3.465 wcs,125,3.135 wcs,125,3.465 wcs,-40,3.135" ;;
    ecl35) echo "typ,27,3.3 typ,-40,3.135 typ,125,3.465 wcs,125,3.135 wcs,-40,3.135" ;;
    switching) echo "typ,27,3.3 typ,125,3.135 wcs,125,3.135 wcs,125,3.465 wcs,-40,3.135" ;;
    loop) echo "typ,27,3.3,0 typ,27,3.3,16 typ,-40,3.465,16 wcs,-40,3.135,16 wcs,125,3.135,16" ;;
    startup) echo "typ,27,3.3,1u typ,-40,3.465,10n typ,-40,3.465,1u wcs,-40,3.465,1n wcs,-40,3.465,1u wcs,125,3.135,1u wcs,125,3.465,10n" ;;
    opsearch) for p in typ,27,3.3 wcs,-40,3.465 wcs,125,3.135; do for s in none low high sat; do echo "$p,$s"; done; done ;;
    *) echo "run.sh: unknown study $1" >&2; return 1 ;;
  esac
}

for study in $studies; do
  list=$(points "$study") || exit 1
  mkdir -p "$run/$study"
  cp "$here/bias_vcs_open.cdl" "$run/$study/"
  for point in $list; do
    args=$(echo "$point" | tr ',' ' ')
    dir="$run/$study/$(echo "$point" | tr ',' '_')"
    mkdir -p "$dir"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    # decks name the cells one or two folders up, and the open-loop copy beside them
    # the 3.5 Runit/m ECL study is grid2 with the other ECL probe
    script=$study; extra=
    [ "$study" = ecl35 ] && { script=grid2; extra=ecl_nor4_fill35; }
    sh "$here/$script.sh" $args $extra \
      | sed -e 's#^\.include \.\./cells/#.include ../../cells/#' -e 's#^\.include bias_vcs_open\.cdl#.include ../bias_vcs_open.cdl#' \
      > "$dir/deck.sp"
    (cd "$dir" && PDK=ihp-sg13g2 ngspice -b deck.sp > log.txt 2> notes.txt) || echo "run.sh: ngspice failed in $dir" >&2
  done
done
