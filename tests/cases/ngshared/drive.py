# runs one Session on a deck and prints what the test asks for, one line each:
#   drive.py DECK TIME_OUT_S COMMAND... ; a command "vector NAME" prints NAME's last value
import sys

from canard import CanardError
from canard.ngshared import Session, SessionError

deck, time_out = sys.argv[1], float(sys.argv[2])
try:
    session = Session(deck, deck + ".log", time_out)
    for command in sys.argv[3:]:
        if command.startswith("vector "):
            values = session.vector(command.split()[1])
            print(f"{command.split()[1]} = {values[-1]:.6g} ({len(values)} points)")
        else:
            session.command(command)
    session.write_log()
except SessionError as error:
    print(f"session error: {error} | lines: {error.lines}")
    sys.exit(1)
except CanardError as error:
    print(f"canard error: {error}")
    sys.exit(2)
