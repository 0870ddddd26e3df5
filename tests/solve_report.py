import json
import sys

solution = json.load(open(sys.argv[1]))
if not solution["physical_only"]:
    place, route = solution["placement"]["solve"], solution["routing"]["solve"]
    print(f"  {solution['sites']} sites; placement bound {place['bound']}, breaks {place['breaks']}, "
          f"density {place['density']}, {place['step1']['conflicts']} + {place['step2']['conflicts']} conflicts "
          f"({place['step1']['status']}, {place['step2']['status']}); "
          f"routing {route['conflicts']} conflicts ({route['status']})")
