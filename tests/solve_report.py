import json
import sys

solution = json.load(open(sys.argv[1]))
if solution.get("composed"):
    stages = ", ".join(f"{s['instance']} {s['cell']}" for s in solution["stages"])
    wires = ", ".join(f"{w['net']} {(w['x1'] - w['x0']) / 1000:g} um" for w in solution["wires"])
    print(f"  {solution['sites']} sites; stages {stages}; {len(solution['stacks'])} stacks; Metal3 wires {wires}")
elif not solution["physical_only"]:
    place, route = solution["placement"]["solve"], solution["routing"]["solve"]
    densest = max(place["cuts"], key=lambda c: (len(c["nets"]) - c["offer"], -c["slot"]), default=None)
    cut = ("no cut between gate slots" if densest is None else
           f"densest cut at slot {densest['slot']}, {len(densest['nets'])} nets against an offer of {densest['offer']}")
    print(f"  {solution['sites']} sites; placement bound {place['bound']}, breaks {place['breaks']}, "
          f"empty gate slots {place['empty_slots']}, {place['step1']['conflicts']} + {place['step2']['conflicts']} "
          f"conflicts ({place['step1']['status']}, {place['step2']['status']}); {cut}; "
          f"routing {route['rounds']} rounds, nets left out at each choice {route['left_out']}, "
          f"{route['conflicts']} conflicts ({route['status']})")
