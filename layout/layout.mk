# placeholder: the varactor array generator adds its rules here
layout:
