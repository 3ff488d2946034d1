# placeholder: regenerated from the first full run
unmet: []
