* Front end with its neighbours and a static trim code
.include frontend_core.spice
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_static code={trim_code} sign={trim_sign}
