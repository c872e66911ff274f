"""The routed block's flow steps and checks (plan: "Routed block")."""
